* ------------------------------------------------------------------------------
* crudac_tapbuf.sp
* Tap buffer, folded-cascode two-stage Miller follower
* ------------------------------------------------------------------------------
.subckt crudac_tapbuf in out ib vdd vss

* bias
XP0    ib      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=1    nf=8   ad=2.9     as=3.625   pd=22.32   ps=27.9    $ weak inversion, low tail headroom
XP1    tail    ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=40    l=1    nf=16  ad=5.8     as=6.525   pd=44.64   ps=50.22   $ 2x diode for 10 uA, V_SD >= 0.16 V
XP2    nb      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=5     l=1    nf=2   ad=0.725   as=1.45    pd=5.58    ps=11.16   $ 1/4 of diode for 1.25 uA
XP3    nc      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=2.5   l=1    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 1/8 of diode for 0.63 uA
XN0    nb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=2.24  l=9    nf=1   ad=0.6496  as=0.6496  pd=5.06    ps=5.06    $ one sink finger, sinks at 5x
XN1    nc      nc      vss     vss     sky130_fd_pr__nfet_01v8 w=0.5   l=12   nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58    $ long and narrow, sink V_DS near 0.3 V

* input pair
XP4    fa      in      tail    tail    sky130_fd_pr__pfet_01v8 w=500   l=0.2  nf=50  ad=72.5    as=75.4    pd=514.5   ps=535.08  $ W.L = 100 um2 for offset, short for headroom
XP5    fb      out     tail    tail    sky130_fd_pr__pfet_01v8 w=500   l=0.2  nf=50  ad=72.5    as=75.4    pd=514.5   ps=535.08  $ W.L = 100 um2 for offset, short for headroom

* folded load
XN2    fa      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=11.2  l=9    nf=5   ad=1.9488  as=1.9488  pd=15.18   ps=15.18   $ large area, low gm/I for offset
XN3    fb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=11.2  l=9    nf=5   ad=1.9488  as=1.9488  pd=15.18   ps=15.18   $ large area, low gm/I for offset
XN4    o1      nc      fa      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ weak inversion, L = 1 um for gain
XN5    mb      nc      fb      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ weak inversion, L = 1 um for gain
XP6    o1      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=8     l=4    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ area and low gm/I for offset
XP7    mb      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=8     l=4    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ area and low gm/I for offset

* output stage
XN6    out     o1      vss     vss     sky130_fd_pr__nfet_01v8 w=12    l=1    nf=2   ad=1.74    as=3.48    pd=12.58   ps=25.16   $ W/L = 12, saturated down to 0.2 V
XP8    out     ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=40    l=1    nf=16  ad=5.8     as=6.525   pd=44.64   ps=50.22   $ 2x diode for 10 uA

* compensation
XR0    o1      rz      vss     sky130_fd_pr__res_high_po w=1    l=75   $ well above 1/gm, zero adds phase
XC0    rz      out     sky130_fd_pr__cap_mim_m3_1 w=26   l=26   $ sets the unity-gain frequency

* wire estimates
CW0    tail    vss     10f   $ wire estimate
CW1    fa      vss     5f    $ wire estimate
CW2    fb      vss     5f    $ wire estimate
CW3    o1      vss     5f    $ wire estimate
CW4    mb      vss     5f    $ wire estimate
CW5    out     vss     20f   $ wire estimate
CW6    in      vss     10f   $ wire estimate
.ends crudac_tapbuf
