* ------------------------------------------------------------------------------
* crudac_vtoi.sp
* Reference span to current for the cal-DAC
* ------------------------------------------------------------------------------
.subckt crudac_vtoi vrefh vrefl ib ical ihalf pd pd_n busy vdd vss

* eight-unit string segment
.subckt crudac_vtoi_segment top bottom sub
xunit1  top    node1   sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
xunit2  node1  node2   sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
xunit3  node2  node3   sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
xunit4  node3  node4   sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
xunit5  node4  node5   sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
xunit6  node5  node6   sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
xunit7  node6  node7   sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
xunit8  node7  bottom  sub  sky130_fd_pr__res_high_po  w=4  l=12  $ project resistor unit
.ends crudac_vtoi_segment

* bias
xbias  ib    ib  vdd  vdd  sky130_fd_pr__pfet_01v8  w=40  l=1  nf=4  ad=5.8  as=8.7  pd=41.16  ps=61.74  $ 5 uA, low density for tail headroom
xtail  tail  ib  vdd  vdd  sky130_fd_pr__pfet_01v8  w=40  l=1  nf=4  ad=5.8  as=8.7  pd=41.16  ps=61.74  $ copy of xbias, 0.17 V of headroom at ss_cold

* input pair
xinref  left   vrefh  tail  tail  sky130_fd_pr__pfet_01v8  w=400  l=0.25  nf=40  ad=58  as=60.9  pd=411.6  ps=432.2  $ short and wide, V_SG 0.81 V at ss_cold
xintop  right  top    tail  tail  sky130_fd_pr__pfet_01v8  w=400  l=0.25  nf=40  ad=58  as=60.9  pd=411.6  ps=432.2  $ matches xinref

* output mirrors
xloadl  left   left   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA diode
xloadr  right  right  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.5 uA diode
xfold   fold   left   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ copy of xloadl
xpup    fold   fold   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=1  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 2.5 uA diode
xpout   gate   fold   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=1  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ copy of xpup
xnout   gate   right  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ copy of xloadr

* compensation
xcomp  gate  zero       sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ 1.8 pF, 3 MHz unity gain
xnull  zero  top   vss  sky130_fd_pr__res_high_po   w=1   l=36  $ 12 kOhm, near 1/gm of xpass

* pass device and copy
xpass  top     gate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=2  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16  $ string current alone, V_SD 1 V
xcopy  mirror  gate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=2  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16  $ matches xpass

* sinks
xdiode  mirror  mirror  vss  vss  sky130_fd_pr__nfet_01v8  w=80  l=8  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9  $ wide for a low knee, long for matching
xical   ical    mirror  vss  vss  sky130_fd_pr__nfet_01v8  w=80  l=8  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9  $ matches xdiode
xhalf   ihalf   mirror  vss  vss  sky130_fd_pr__nfet_01v8  w=80  l=8  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9  $ matches xdiode

* power-down
* The pass device's gate and the cal-DAC's unit gates go to vdd, so that no
* current reaches the string or the cells; the mirror is held off with them.
xpdgate    gate    pd_n    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ small, off in use
xpdical    ical    pd_n    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ units off in power-down
xpdmirror  mirror  pd      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ small, off in use

* cal reference in range
* A copy of eight cal-DAC units against 0.45 uA from the span mirror, 90 %
* of the units' own share. Until the units carry it, busy keeps the output
* hold on and a fast sink draws ical down, since the units' gates (about
* 130 pF) come back from vdd through the 8 uA sink in 15 us. The copy is two
* single devices of L 10 um, the current of eight series pairs of L 20 um,
* because the pairs' own transit lag (about 0.7 us) let ical fall 60 mV past
* its level before the fast sink stopped.
xrep       ready   ical    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=10    nf=1  ad=0.29    as=0.29    pd=2.58  ps=2.58  mult=2  m=2  $ eight units' current
xthresh    ready   mirror  vss      vss  sky130_fd_pr__nfet_01v8  w=4.5  l=8     nf=1  ad=1.305   as=1.305   pd=9.58  ps=9.58  $ 0.45 uA, 9/160 of xdiode
xrdypd     ready   pd      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ not ready in power-down
xbusyp     busy    ready   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbusyn     busy    ready   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter

* fast sink, on while busy
* In power-down the mirror is held at ground, so the sink carries nothing
* while busy is high and ical is pulled to vdd. A NOR of ready and pd in
* its place stopped gmin stepping at ss, -40 C.
xfastsw    ical    busy    fast_src vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58  ps=8.58  $ switch
xfastsink  fast_src mirror vss      vss  sky130_fd_pr__nfet_01v8  w=80   l=1     nf=8  ad=11.6    as=14.5    pd=82.32 ps=102.9 $ about 8x xdiode, follows the span

* 64-unit string
xseg1  top      string1  vss  crudac_vtoi_segment
xseg2  string1  string2  vss  crudac_vtoi_segment
xseg3  string2  string3  vss  crudac_vtoi_segment
xseg4  string3  string4  vss  crudac_vtoi_segment
xseg5  string4  string5  vss  crudac_vtoi_segment
xseg6  string5  string6  vss  crudac_vtoi_segment
xseg7  string6  string7  vss  crudac_vtoi_segment
xseg8  string7  vrefl    vss  crudac_vtoi_segment

* wire estimates
cwtop    top    vss  20f  $ wire estimate
cwgate   gate   vss  10f  $ wire estimate
cwical   ical   vss  30f  $ wire estimate
cwihalf  ihalf  vss  30f  $ wire estimate
cwready  ready  vss  5f   $ wire estimate
.ends crudac_vtoi
