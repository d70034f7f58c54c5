* ------------------------------------------------------------------------------
* crudac_bias.sp
* Reference diode and 5 uA sinks for each amplifier
* ------------------------------------------------------------------------------
.subckt crudac_bias ibias ib_e ib_o ib_out ib_vtoi vdd vss

* reference diode
XN0    ibias   ibias   vss     vss     sky130_fd_pr__nfet_01v8 w=16    l=4    nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ two unit fingers carry 10 uA

* block sinks
XN1    ib_e    ibias   vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro
XN2    ib_o    ibias   vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro
XN3    ib_out  ibias   vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro
XN4    ib_vtoi ibias   vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro

* wire estimates
CW0    ibias   vss     10f   $ wire estimate
CW1    ib_e    vss     20f   $ wire estimate, run to block
CW2    ib_o    vss     20f   $ wire estimate, run to block
CW3    ib_out  vss     20f   $ wire estimate, run to block
CW4    ib_vtoi vss     20f   $ wire estimate, run to block
.ends crudac_bias
