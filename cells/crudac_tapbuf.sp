* ------------------------------------------------------------------------------
* crudac_tapbuf.sp
* Tap buffer, folded-cascode two-stage Miller follower
* ------------------------------------------------------------------------------
.subckt crudac_tapbuf in out ib vdd vss

* bias
* weak inversion, low tail headroom
XP0    ib      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=1    nf=8   ad=2.9     as=3.625   pd=22.32   ps=27.9
* 2x diode for 10 uA, V_SD at least 0.16 V
XP1    tail    ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=40    l=1    nf=16  ad=5.8     as=6.525   pd=44.64   ps=50.22
* 1/4 of diode for 1.25 uA
XP2    nb      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=5     l=1    nf=2   ad=0.725   as=1.45    pd=5.58    ps=11.16
* 1/8 of diode for 0.63 uA
XP3    nc      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=2.5   l=1    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58
* one sink finger, sinks at 5x
XN0    nb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=2.24  l=9    nf=1   ad=0.6496  as=0.6496  pd=5.06    ps=5.06
* long and narrow, sink V_DS near 0.3 V
XN1    nc      nc      vss     vss     sky130_fd_pr__nfet_01v8 w=0.5   l=12   nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* input pair
* W.L of 100 um2 for offset, short for headroom
XP4    fa      in      tail    tail    sky130_fd_pr__pfet_01v8 w=500   l=0.2  nf=50  ad=72.5    as=75.4    pd=514.5   ps=535.08
* W.L of 100 um2 for offset, short for headroom
XP5    fb      out     tail    tail    sky130_fd_pr__pfet_01v8 w=500   l=0.2  nf=50  ad=72.5    as=75.4    pd=514.5   ps=535.08

* folded load
* large area, low gm/I for offset
XN2    fa      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=11.2  l=9    nf=5   ad=1.9488  as=1.9488  pd=15.18   ps=15.18
* large area, low gm/I for offset
XN3    fb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=11.2  l=9    nf=5   ad=1.9488  as=1.9488  pd=15.18   ps=15.18
* weak inversion, L of 1 um for gain
XN4    o1      nc      fa      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16
* weak inversion, L of 1 um for gain
XN5    mb      nc      fb      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16
* L of 1 um, so V_SG stays near 1 V and the cascodes keep headroom down to 1.25 V
XP6    o1      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=1    nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16
* matches XP6, W.L of 20 um2 for offset
XP7    mb      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=1    nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16

* output stage
* W/L of 12, saturated down to 0.2 V
XN6    out     o1      vss     vss     sky130_fd_pr__nfet_01v8 w=12    l=1    nf=2   ad=1.74    as=3.48    pd=12.58   ps=25.16
* 2x diode for 10 uA
XP8    out     ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=40    l=1    nf=16  ad=5.8     as=6.525   pd=44.64   ps=50.22

* compensation
* zero near the unity-gain frequency, low enough in ohms that ss, -40 C and high resistors keep it there
XR0    o1      rz      vss     sky130_fd_pr__res_high_po w=1    l=45
* sets the unity-gain frequency near 6 MHz at tt, above the 5 MHz budget
XC0    rz      out     sky130_fd_pr__cap_mim_m3_1 w=32   l=32
.ends crudac_tapbuf
