* ------------------------------------------------------------------------------
* crudac_vtoi.sp
* Reference span to current for the cal-DAC
* ------------------------------------------------------------------------------
.subckt crudac_vtoi vrefh vrefl ib ical ihalf vdd vss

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
.ends crudac_vtoi
