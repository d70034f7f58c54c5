* ------------------------------------------------------------------------------
* crudac_coarse.sp
* Coarse string and tap switches
* ------------------------------------------------------------------------------

*==============================================================================
* tap switch
*==============================================================================
.subckt crudac_coarse_sw tap bus sel vdd vss
* minimum, gate load only
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x for equal edges
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 9 kohm at 0.712 V, ss, -40 C
xsn   tap sel bus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches n charge, weak below 0.7 V
xsp   tap selb bus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends crudac_coarse_sw

*==============================================================================
* coarse string
*==============================================================================
.subckt crudac_coarse vrefh vrefl
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ even odd vdd vss

* end dummies, shorted, for edge etch
xrdl vrefl vrefl vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xrdh vrefh vrefh vss sky130_fd_pr__res_high_po w=5.73 l=27.76

* string units
* 1.65 kohm at tt, the kit's widest drawn width, unit sigma 0.18 %
xr1    vrefl t1    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr2       t1 t2    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr3       t2 t3    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr4       t3 t4    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr5       t4 t5    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr6       t5 t6    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr7       t6 t7    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr8       t7 t8    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr9       t8 t9    vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr10      t9 t10   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr11     t10 t11   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr12     t11 t12   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr13     t12 t13   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr14     t13 t14   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr15     t14 t15   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr16     t15 t16   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr17     t16 t17   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr18     t17 t18   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr19     t18 t19   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr20     t19 t20   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr21     t20 t21   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr22     t21 t22   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr23     t22 t23   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr24     t23 t24   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr25     t24 t25   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr26     t25 t26   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr27     t26 t27   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr28     t27 t28   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr29     t28 t29   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr30     t29 t30   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr31     t30 t31   vss sky130_fd_pr__res_high_po w=5.73 l=27.76
xr32     t31 vrefh vss sky130_fd_pr__res_high_po w=5.73 l=27.76

* tap switches, even and odd buses
xs0   vrefl even sel0  vdd vss crudac_coarse_sw
xs1      t1 odd  sel1  vdd vss crudac_coarse_sw
xs2      t2 even sel2  vdd vss crudac_coarse_sw
xs3      t3 odd  sel3  vdd vss crudac_coarse_sw
xs4      t4 even sel4  vdd vss crudac_coarse_sw
xs5      t5 odd  sel5  vdd vss crudac_coarse_sw
xs6      t6 even sel6  vdd vss crudac_coarse_sw
xs7      t7 odd  sel7  vdd vss crudac_coarse_sw
xs8      t8 even sel8  vdd vss crudac_coarse_sw
xs9      t9 odd  sel9  vdd vss crudac_coarse_sw
xs10    t10 even sel10 vdd vss crudac_coarse_sw
xs11    t11 odd  sel11 vdd vss crudac_coarse_sw
xs12    t12 even sel12 vdd vss crudac_coarse_sw
xs13    t13 odd  sel13 vdd vss crudac_coarse_sw
xs14    t14 even sel14 vdd vss crudac_coarse_sw
xs15    t15 odd  sel15 vdd vss crudac_coarse_sw
xs16    t16 even sel16 vdd vss crudac_coarse_sw
xs17    t17 odd  sel17 vdd vss crudac_coarse_sw
xs18    t18 even sel18 vdd vss crudac_coarse_sw
xs19    t19 odd  sel19 vdd vss crudac_coarse_sw
xs20    t20 even sel20 vdd vss crudac_coarse_sw
xs21    t21 odd  sel21 vdd vss crudac_coarse_sw
xs22    t22 even sel22 vdd vss crudac_coarse_sw
xs23    t23 odd  sel23 vdd vss crudac_coarse_sw
xs24    t24 even sel24 vdd vss crudac_coarse_sw
xs25    t25 odd  sel25 vdd vss crudac_coarse_sw
xs26    t26 even sel26 vdd vss crudac_coarse_sw
xs27    t27 odd  sel27 vdd vss crudac_coarse_sw
xs28    t28 even sel28 vdd vss crudac_coarse_sw
xs29    t29 odd  sel29 vdd vss crudac_coarse_sw
xs30    t30 even sel30 vdd vss crudac_coarse_sw
xs31    t31 odd  sel31 vdd vss crudac_coarse_sw
xs32  vrefh even sel32 vdd vss crudac_coarse_sw
.ends crudac_coarse
