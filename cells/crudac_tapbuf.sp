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
* one sink finger, sinks at 5x; drawn like the sinks
XN0    nb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=4.96  l=20   nf=1   ad=1.4384  as=1.4384  pd=10.5    ps=10.5
* start-up of the sinks' gate, which the fold reference alone charges in about
* 5 us; on while fa sits near the tail, off once the sinks pull fa down
XN7    tail    fa      nb      vss     sky130_fd_pr__nfet_01v8 w=2     l=2    nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
* long and narrow, sink V_DS near 0.3 V
XN1    nc      nc      vss     vss     sky130_fd_pr__nfet_01v8 w=0.5   l=12   nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* input pair
* W.L of 200 um2, since its threshold is most of the offset budget; short for headroom
XP4    fa      in      tail    tail    sky130_fd_pr__pfet_01v8 w=1000  l=0.2  nf=100 ad=145     as=147.9   pd=1029    ps=1049.58
* matches XP4
XP5    fb      out     tail    tail    sky130_fd_pr__pfet_01v8 w=1000  l=0.2  nf=100 ad=145     as=147.9   pd=1029    ps=1049.58

* folded load
* 496 um2 at the former W/L, so gm/I and headroom hold; second in offset and drift
XN2    fa      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=24.8  l=20   nf=5   ad=4.3152  as=4.3152  pd=31.5    ps=31.5
* matches XN2
XN3    fb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=24.8  l=20   nf=5   ad=4.3152  as=4.3152  pd=31.5    ps=31.5
* weak inversion, L of 1 um for gain
XN4    o1      nc      fa      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16
* weak inversion, L of 1 um for gain
XN5    mb      nc      fb      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16
* 320 um2 at W/L 20, since the mirror carried most of the drift; V_SG near 1 V as
* before, and no larger, since its gate slows the large step (1.57 us at 500 um2)
XP6    o1      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=80    l=4    nf=4   ad=11.6    as=17.4    pd=82.32   ps=123.48
* matches XP6
XP7    mb      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=80    l=4    nf=4   ad=11.6    as=17.4    pd=82.32   ps=123.48

* output stage
* W/L of 12, saturated down to 0.2 V
XN6    out     o1      vss     vss     sky130_fd_pr__nfet_01v8 w=12    l=1    nf=2   ad=1.74    as=3.48    pd=12.58   ps=25.16
* 2x diode for 10 uA
XP8    out     ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=40    l=1    nf=16  ad=5.8     as=6.525   pd=44.64   ps=50.22

* compensation
* zero near the unity-gain frequency, low enough in ohms that ss, -40 C and high resistors keep it there
XR0    o1      rz      vss     sky130_fd_pr__res_high_po w=1    l=45
* 40 um square, so ff, 105 C keeps about 60 deg with the larger pair and mirror
XC0    rz      out     sky130_fd_pr__cap_mim_m3_1 w=40   l=40
.ends crudac_tapbuf
