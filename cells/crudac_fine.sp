* ------------------------------------------------------------------------------
* crudac_fine.sp
* Fine string and selection tree
* ------------------------------------------------------------------------------

*==============================================================================
* tree switch
*==============================================================================
.subckt crudac_fine_tg a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 9 kohm worst, six in series
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches n charge
.ends crudac_fine_tg

*==============================================================================
* select driver
*==============================================================================
.subckt crudac_fine_drv sel hi lo vdd vss
xn1 lo sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input load of one gate
xp1 lo sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 hi lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives up to 32 gates
xp2 hi lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends crudac_fine_drv

*==============================================================================
* fine string
*==============================================================================
.subckt crudac_fine e o fsel0 fsel1 fsel2 fsel3 fsel4 ftop out vdd vss

* select drivers
xd0 fsel0 s0 s0b vdd vss crudac_fine_drv
xd1 fsel1 s1 s1b vdd vss crudac_fine_drv
xd2 fsel2 s2 s2b vdd vss crudac_fine_drv
xd3 fsel3 s3 s3b vdd vss crudac_fine_drv
xd4 fsel4 s4 s4b vdd vss crudac_fine_drv
xdt ftop  st  stb  vdd vss crudac_fine_drv

* end dummies
xrde e e vss sky130_fd_pr__res_high_po w=4 l=12   $ shorted dummy, edge etch
xrdo o o vss sky130_fd_pr__res_high_po w=4 l=12   $ shorted dummy, edge etch

* string units
xr0     e n1  vss sky130_fd_pr__res_high_po w=4 l=12   $ 1.08 kohm, 0.5 uA from the 16 mV span
xr1    n1 n2  vss sky130_fd_pr__res_high_po w=4 l=12
xr2    n2 n3  vss sky130_fd_pr__res_high_po w=4 l=12
xr3    n3 n4  vss sky130_fd_pr__res_high_po w=4 l=12
xr4    n4 n5  vss sky130_fd_pr__res_high_po w=4 l=12
xr5    n5 n6  vss sky130_fd_pr__res_high_po w=4 l=12
xr6    n6 n7  vss sky130_fd_pr__res_high_po w=4 l=12
xr7    n7 n8  vss sky130_fd_pr__res_high_po w=4 l=12
xr8    n8 n9  vss sky130_fd_pr__res_high_po w=4 l=12
xr9    n9 n10 vss sky130_fd_pr__res_high_po w=4 l=12
xr10  n10 n11 vss sky130_fd_pr__res_high_po w=4 l=12
xr11  n11 n12 vss sky130_fd_pr__res_high_po w=4 l=12
xr12  n12 n13 vss sky130_fd_pr__res_high_po w=4 l=12
xr13  n13 n14 vss sky130_fd_pr__res_high_po w=4 l=12
xr14  n14 n15 vss sky130_fd_pr__res_high_po w=4 l=12
xr15  n15 n16 vss sky130_fd_pr__res_high_po w=4 l=12
xr16  n16 n17 vss sky130_fd_pr__res_high_po w=4 l=12
xr17  n17 n18 vss sky130_fd_pr__res_high_po w=4 l=12
xr18  n18 n19 vss sky130_fd_pr__res_high_po w=4 l=12
xr19  n19 n20 vss sky130_fd_pr__res_high_po w=4 l=12
xr20  n20 n21 vss sky130_fd_pr__res_high_po w=4 l=12
xr21  n21 n22 vss sky130_fd_pr__res_high_po w=4 l=12
xr22  n22 n23 vss sky130_fd_pr__res_high_po w=4 l=12
xr23  n23 n24 vss sky130_fd_pr__res_high_po w=4 l=12
xr24  n24 n25 vss sky130_fd_pr__res_high_po w=4 l=12
xr25  n25 n26 vss sky130_fd_pr__res_high_po w=4 l=12
xr26  n26 n27 vss sky130_fd_pr__res_high_po w=4 l=12
xr27  n27 n28 vss sky130_fd_pr__res_high_po w=4 l=12
xr28  n28 n29 vss sky130_fd_pr__res_high_po w=4 l=12
xr29  n29 n30 vss sky130_fd_pr__res_high_po w=4 l=12
xr30  n30 n31 vss sky130_fd_pr__res_high_po w=4 l=12
xr31  n31 o   vss sky130_fd_pr__res_high_po w=4 l=12

* tree level 1
xt1_0        e a1_0   s0b s0  vdd vss crudac_fine_tg
xt1_1       n1 a1_0   s0  s0b vdd vss crudac_fine_tg
xt1_2       n2 a1_1   s0b s0  vdd vss crudac_fine_tg
xt1_3       n3 a1_1   s0  s0b vdd vss crudac_fine_tg
xt1_4       n4 a1_2   s0b s0  vdd vss crudac_fine_tg
xt1_5       n5 a1_2   s0  s0b vdd vss crudac_fine_tg
xt1_6       n6 a1_3   s0b s0  vdd vss crudac_fine_tg
xt1_7       n7 a1_3   s0  s0b vdd vss crudac_fine_tg
xt1_8       n8 a1_4   s0b s0  vdd vss crudac_fine_tg
xt1_9       n9 a1_4   s0  s0b vdd vss crudac_fine_tg
xt1_10     n10 a1_5   s0b s0  vdd vss crudac_fine_tg
xt1_11     n11 a1_5   s0  s0b vdd vss crudac_fine_tg
xt1_12     n12 a1_6   s0b s0  vdd vss crudac_fine_tg
xt1_13     n13 a1_6   s0  s0b vdd vss crudac_fine_tg
xt1_14     n14 a1_7   s0b s0  vdd vss crudac_fine_tg
xt1_15     n15 a1_7   s0  s0b vdd vss crudac_fine_tg
xt1_16     n16 a1_8   s0b s0  vdd vss crudac_fine_tg
xt1_17     n17 a1_8   s0  s0b vdd vss crudac_fine_tg
xt1_18     n18 a1_9   s0b s0  vdd vss crudac_fine_tg
xt1_19     n19 a1_9   s0  s0b vdd vss crudac_fine_tg
xt1_20     n20 a1_10  s0b s0  vdd vss crudac_fine_tg
xt1_21     n21 a1_10  s0  s0b vdd vss crudac_fine_tg
xt1_22     n22 a1_11  s0b s0  vdd vss crudac_fine_tg
xt1_23     n23 a1_11  s0  s0b vdd vss crudac_fine_tg
xt1_24     n24 a1_12  s0b s0  vdd vss crudac_fine_tg
xt1_25     n25 a1_12  s0  s0b vdd vss crudac_fine_tg
xt1_26     n26 a1_13  s0b s0  vdd vss crudac_fine_tg
xt1_27     n27 a1_13  s0  s0b vdd vss crudac_fine_tg
xt1_28     n28 a1_14  s0b s0  vdd vss crudac_fine_tg
xt1_29     n29 a1_14  s0  s0b vdd vss crudac_fine_tg
xt1_30     n30 a1_15  s0b s0  vdd vss crudac_fine_tg
xt1_31     n31 a1_15  s0  s0b vdd vss crudac_fine_tg

* tree level 2
xt2_0     a1_0 a2_0   s1b s1  vdd vss crudac_fine_tg
xt2_1     a1_1 a2_0   s1  s1b vdd vss crudac_fine_tg
xt2_2     a1_2 a2_1   s1b s1  vdd vss crudac_fine_tg
xt2_3     a1_3 a2_1   s1  s1b vdd vss crudac_fine_tg
xt2_4     a1_4 a2_2   s1b s1  vdd vss crudac_fine_tg
xt2_5     a1_5 a2_2   s1  s1b vdd vss crudac_fine_tg
xt2_6     a1_6 a2_3   s1b s1  vdd vss crudac_fine_tg
xt2_7     a1_7 a2_3   s1  s1b vdd vss crudac_fine_tg
xt2_8     a1_8 a2_4   s1b s1  vdd vss crudac_fine_tg
xt2_9     a1_9 a2_4   s1  s1b vdd vss crudac_fine_tg
xt2_10   a1_10 a2_5   s1b s1  vdd vss crudac_fine_tg
xt2_11   a1_11 a2_5   s1  s1b vdd vss crudac_fine_tg
xt2_12   a1_12 a2_6   s1b s1  vdd vss crudac_fine_tg
xt2_13   a1_13 a2_6   s1  s1b vdd vss crudac_fine_tg
xt2_14   a1_14 a2_7   s1b s1  vdd vss crudac_fine_tg
xt2_15   a1_15 a2_7   s1  s1b vdd vss crudac_fine_tg

* tree level 3
xt3_0     a2_0 a3_0   s2b s2  vdd vss crudac_fine_tg
xt3_1     a2_1 a3_0   s2  s2b vdd vss crudac_fine_tg
xt3_2     a2_2 a3_1   s2b s2  vdd vss crudac_fine_tg
xt3_3     a2_3 a3_1   s2  s2b vdd vss crudac_fine_tg
xt3_4     a2_4 a3_2   s2b s2  vdd vss crudac_fine_tg
xt3_5     a2_5 a3_2   s2  s2b vdd vss crudac_fine_tg
xt3_6     a2_6 a3_3   s2b s2  vdd vss crudac_fine_tg
xt3_7     a2_7 a3_3   s2  s2b vdd vss crudac_fine_tg

* tree level 4
xt4_0     a3_0 a4_0   s3b s3  vdd vss crudac_fine_tg
xt4_1     a3_1 a4_0   s3  s3b vdd vss crudac_fine_tg
xt4_2     a3_2 a4_1   s3b s3  vdd vss crudac_fine_tg
xt4_3     a3_3 a4_1   s3  s3b vdd vss crudac_fine_tg

* tree level 5
xt5_0     a4_0 root   s4b s4  vdd vss crudac_fine_tg
xt5_1     a4_1 root   s4  s4b vdd vss crudac_fine_tg

* root and node 32
xtroot    root out    stb st   vdd vss crudac_fine_tg
xttop        o out    st  stb  vdd vss crudac_fine_tg

* wire estimates
cw1_0   a1_0   vss 3f
cw1_1   a1_1   vss 3f
cw1_2   a1_2   vss 3f
cw1_3   a1_3   vss 3f
cw1_4   a1_4   vss 3f
cw1_5   a1_5   vss 3f
cw1_6   a1_6   vss 3f
cw1_7   a1_7   vss 3f
cw1_8   a1_8   vss 3f
cw1_9   a1_9   vss 3f
cw1_10  a1_10  vss 3f
cw1_11  a1_11  vss 3f
cw1_12  a1_12  vss 3f
cw1_13  a1_13  vss 3f
cw1_14  a1_14  vss 3f
cw1_15  a1_15  vss 3f
cw2_0   a2_0   vss 3f
cw2_1   a2_1   vss 3f
cw2_2   a2_2   vss 3f
cw2_3   a2_3   vss 3f
cw2_4   a2_4   vss 3f
cw2_5   a2_5   vss 3f
cw2_6   a2_6   vss 3f
cw2_7   a2_7   vss 3f
cw3_0   a3_0   vss 3f
cw3_1   a3_1   vss 3f
cw3_2   a3_2   vss 3f
cw3_3   a3_3   vss 3f
cw4_0   a4_0   vss 3f
cw4_1   a4_1   vss 3f
cwroot root vss 5f
cwout  out  vss 20f
cws0   s0  vss 40f
cws0b  s0b vss 40f
cws1   s1  vss 40f
cws1b  s1b vss 40f
cws2   s2  vss 20f
cws2b  s2b vss 20f
cws3   s3  vss 20f
cws3b  s3b vss 20f
cws4   s4  vss 10f
cws4b  s4b vss 10f
.ends crudac_fine
