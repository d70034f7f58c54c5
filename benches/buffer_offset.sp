crudac buffer_offset bench
* ------------------------------------------------------------------------------
* buffer_offset.sp
* Tap buffer offset difference at the top taps
* ------------------------------------------------------------------------------

*==============================================================================
* supplies and references
*==============================================================================
vvdd   vdd_src 0 pwl(0 0 5u {vdd})
rvdd   vdd_src vdd 1
cvdd   vdd 0 100p
vrefh  vrefh_src 0 {vrefh}
rrefh  vrefh_src vrefh 10
vrefl  vrefl_src 0 {vrefl}
rrefl  vrefl_src vrefl 10
iibias 0 ibias {ibias}
vsel   on 0 pwl(0 0 5u {vdd})

*==============================================================================
* buffer E on tap 32, buffer O on tap 31
*==============================================================================
xbias ibias ib_e ib_o ib_out ib_vtoi vdd 0 crudac_bias
xcoarse vrefh vrefl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 on on
+ even odd vdd 0 crudac_coarse
xbufe even e ib_e vdd 0 crudac_tapbuf
xbufo odd  o ib_o vdd 0 crudac_tapbuf
xfine e o 0 0 0 0 0 0 tree vdd 0 crudac_fine
* output amplifier as the tree's load
xout tree sum vout ib_out vdd vdd 0 crudac_outamp
cload vout 0 {cload}

.control
set num_threads=1
save v(e) v(o) v(even) v(odd) v(vdd) v(xbufe.tail)
tran 20n 30u 0 50n uic
meas tran ve avg v(e) from=25u to=30u
meas tran vo avg v(o) from=25u to=30u
meas tran veven avg v(even) from=25u to=30u
meas tran vodd avg v(odd) from=25u to=30u
let diff = 1e3 * ((ve - veven) - (vo - vodd))
let offe = 1e3 * (ve - veven)
meas tran vtail avg v(xbufe.tail) from=25u to=30u
meas tran vsupply avg v(vdd) from=25u to=30u
let tailsd = vsupply - vtail
echo "offset_e_mv = $&offe"
echo "tail_vsd_v = $&tailsd"
echo "diff_mv = $&diff"
.endc
.end
