* ------------------------------------------------------------------------------
* crudac_analog.sp
* DAC top level, blocks wired only
* ------------------------------------------------------------------------------
.subckt crudac_analog vrefh vrefl ibias
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ fsel0 fsel1 fsel2 fsel3 fsel4 ftop
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7
+ pd vout vdd vss

* bias
xbias ibias pd ref pd_n ib_e ib_o ib_out ib_vtoi vdd vss crudac_bias

* coarse string, tap switches and tap buffers
xcore vrefh vrefl
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ ib_e ib_o even odd e o vdd vss crudac_core

* fine string and tree
xfine e o fsel0 fsel1 fsel2 fsel3 fsel4 ftop tree vdd vss crudac_fine

* cal path
xvtoi   vrefh vrefl ib_vtoi ical ihalf pd pd_n busy vdd vss crudac_vtoi
xcaldac cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 ical ihalf sum vout vdd vss crudac_caldac

* output amplifier
xout tree sum vout ib_out amp_n vdd vss crudac_outamp

* power-up, power-down and idle hold
xhold ref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ even odd vout pd pd_n busy hold_n amp_n vdd vss crudac_hold

* wire estimates
cwe    e     vss 30f
cwo    o     vss 30f
cwtree tree  vss 20f
cwsum  sum   vss 20f
cwout  vout  vss 50f
cwib1  ib_e  vss 20f
cwib2  ib_o  vss 20f
cwib3  ib_out  vss 20f
cwib4  ib_vtoi vss 20f
.ends crudac_analog
