* ------------------------------------------------------------------------------
* crudac_bias.sp
* Reference diode, block sinks and power-down switches
* ------------------------------------------------------------------------------
.subckt crudac_bias ibias pd ref pd_n ib_e ib_o ib_out ib_vtoi vdd vss

* power-down level
XPI    pd_n    pd      vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum inverter
XNI    pd_n    pd      vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum inverter

* input switch
* The PMOS half keeps its well on the pin, so that an input pushed above a
* low supply at power-up forward-biases no junction into vdd.
XNS    ibias   pd_n    ref     vss     sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 10 uA at under 10 mV
XPS    ref     pd      ibias   ibias   sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ carries alone at a low supply
XNR    ref     pd      vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ every sink off in power-down

* reference diode
XN0    ref     ref     vss     vss     sky130_fd_pr__nfet_01v8 w=16    l=4    nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ two unit fingers carry 10 uA

* block sinks
XN1    ib_e    ref     vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro
XN2    ib_o    ref     vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro
XN3    ib_out  ref     vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro
XN4    ib_vtoi ref     vss     vss     sky130_fd_pr__nfet_01v8 w=8     l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ one unit, L = 4 um for matching and ro

* amplifier diodes to vdd in power-down
* Each block's PMOS diode would otherwise float one V_TP below vdd and leave
* every copy in weak inversion.
XP1    ib_e    pd_n    vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ small, off in use
XP2    ib_o    pd_n    vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ small, off in use
XP3    ib_out  pd_n    vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ small, off in use
XP4    ib_vtoi pd_n    vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ small, off in use

* wire estimates
CW0    ref     vss     10f   $ wire estimate
CW1    ib_e    vss     20f   $ wire estimate, run to block
CW2    ib_o    vss     20f   $ wire estimate, run to block
CW3    ib_out  vss     20f   $ wire estimate, run to block
CW4    ib_vtoi vss     20f   $ wire estimate, run to block
.ends crudac_bias
