crudac cal_step bench
* ------------------------------------------------------------------------------
* cal_step.sp
* Output change per cal code, cal 0 against 255
* ------------------------------------------------------------------------------

* supplies and references
vvdd    vdd_src    0      pwl(0 0 5u {vdd})
rvdd    vdd_src    vdd    1
cvdd    vdd        0      100p
vrefh   vrefh_src  0      {vrefh}
rrefh   vrefh_src  vrefh  5
vrefl   vrefl_src  0      {vrefl}
rrefl   vrefl_src  vrefl  5
iibias  0          ibias  {ibias}

* mid-scale tree output
vtree   tree_src   0      {(vrefl+vrefh)/2}
rtree   tree_src   tree   10k

* cal code 0 until 40 us, then 255
vcal    calall     0      pwl(0 0 40u 0 40.005u {vdd})
rcal0   calall     cal0   1k
rcal1   calall     cal1   1k
rcal2   calall     cal2   1k
rcal3   calall     cal3   1k
rcal4   calall     cal4   1k
rcal5   calall     cal5   1k
rcal6   calall     cal6   1k
rcal7   calall     cal7   1k

* cal path
xbias    ibias 0 ref pd_n ib_e ib_o ib_out ib_vtoi vdd 0 crudac_bias
xvtoi    vrefh vrefl ib_vtoi ical ihalf 0 pd_n busy vdd 0 crudac_vtoi
xcaldac  cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 ical ihalf sum out vdd 0 crudac_caldac
xout     tree sum out ib_out vdd vdd 0 crudac_outamp
cload    out 0 {cload}

* unused bias outputs
rbe     vdd  ib_e  10k
rbo     vdd  ib_o  10k

* wire estimates
cwtree  tree     0  20f
cwsum   sum      0  20f
cwout   out      0  50f
cwib3   ib_out   0  20f
cwib4   ib_vtoi  0  20f

.control
set num_threads=1
save v(out)
* Gear, as the part and power-up decks, and KLU for speed
option method=gear klu
tran 10n 80u uic

* settled windows, 30 to 40 us and 70 to 80 us
let low_window  = (time ge 30u) and (time le 40u)
let high_window = (time ge 70u) and (time le 80u)
let low         = mean(v(out)*low_window)/mean(low_window)
let high        = mean(v(out)*high_window)/mean(high_window)
let step_uv     = (high - low)/255*1e6
echo "step_uv = $&step_uv"
.endc
.end
