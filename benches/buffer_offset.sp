crudac buffer_offset bench
* ------------------------------------------------------------------------------
* buffer_offset.sp
* Tap buffer offset difference at the top taps
* ------------------------------------------------------------------------------

.include $ROOT/cells/crudac_bias.sp
.include $ROOT/cells/crudac_fine.sp
.include $ROOT/cells/crudac_outamp.sp

*==============================================================================
* supplies and references
*==============================================================================
vvdd   vdd_src 0 {vdd}
rvdd   vdd_src vdd 1
vrefh  vrefh_src 0 {vrefh}
rrefh  vrefh_src vrefh 10
vrefl  vrefl_src 0 {vrefl}
rrefl  vrefl_src vrefl 10
iibias 0 ibias {ibias}
vsel   on_src 0 {vdd}
rsel   on_src on 100

*==============================================================================
* buffer E on tap 32, buffer O on tap 31
*==============================================================================
xbias ibias 0 ref pd_n ib_e ib_o ib_out ib_vtoi vdd 0 crudac_bias
xcore vrefh vrefl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 on on
+ ib_e ib_o even odd e o vdd 0 crudac_core
xfine e o 0 0 0 0 0 0 tree vdd 0 crudac_fine

* output amplifier as the tree's load
xout tree sum vout ib_out vdd vdd 0 crudac_outamp
cload vout 0 {cload}

.control
set num_threads=1
op
let diff = 1e3 * ((v(e) - v(even)) - (v(o) - v(odd)))
let offe = 1e3 * (v(e) - v(even))
let tailsd = v(vdd) - v(xcore.xbufe.tail)
echo "offset_e_mv = $&offe"
echo "tail_vsd_v = $&tailsd"
echo "diff_mv = $&diff"
.endc
.end
