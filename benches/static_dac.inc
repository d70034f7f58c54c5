* ------------------------------------------------------------------------------
* static_dac.inc
* DAC with supply-level inputs set by gain
* ------------------------------------------------------------------------------
.include $ROOT/cells/crudac_analog.sp

*==============================================================================
* supplies and references
*==============================================================================
vvdd   vdd_src   0 {vdd}
rvdd   vdd_src   vdd 1
cvdd   vdd       0 100p
vrefh  vrefh_src 0 {vrefh}
rrefh  vrefh_src vrefh 10
vrefl  vrefl_src 0 {vrefl}
rrefl  vrefl_src vrefl 10
iibias 0 ibias {ibias}

*==============================================================================
* inputs, gain 1 is high at the supply level, reset decode to start
*==============================================================================
esel0   sel0_src 0 vdd 0 1
esel1   sel1_src 0 vdd 0 1
esel2   sel2_src 0 vdd 0 0
esel3   sel3_src 0 vdd 0 0
esel4   sel4_src 0 vdd 0 0
esel5   sel5_src 0 vdd 0 0
esel6   sel6_src 0 vdd 0 0
esel7   sel7_src 0 vdd 0 0
esel8   sel8_src 0 vdd 0 0
esel9   sel9_src 0 vdd 0 0
esel10  sel10_src 0 vdd 0 0
esel11  sel11_src 0 vdd 0 0
esel12  sel12_src 0 vdd 0 0
esel13  sel13_src 0 vdd 0 0
esel14  sel14_src 0 vdd 0 0
esel15  sel15_src 0 vdd 0 0
esel16  sel16_src 0 vdd 0 0
esel17  sel17_src 0 vdd 0 0
esel18  sel18_src 0 vdd 0 0
esel19  sel19_src 0 vdd 0 0
esel20  sel20_src 0 vdd 0 0
esel21  sel21_src 0 vdd 0 0
esel22  sel22_src 0 vdd 0 0
esel23  sel23_src 0 vdd 0 0
esel24  sel24_src 0 vdd 0 0
esel25  sel25_src 0 vdd 0 0
esel26  sel26_src 0 vdd 0 0
esel27  sel27_src 0 vdd 0 0
esel28  sel28_src 0 vdd 0 0
esel29  sel29_src 0 vdd 0 0
esel30  sel30_src 0 vdd 0 0
esel31  sel31_src 0 vdd 0 0
esel32  sel32_src 0 vdd 0 0
efsel0  fsel0_src 0 vdd 0 0
efsel1  fsel1_src 0 vdd 0 0
efsel2  fsel2_src 0 vdd 0 0
efsel3  fsel3_src 0 vdd 0 0
efsel4  fsel4_src 0 vdd 0 0
eftop   ftop_src 0 vdd 0 0
ecal0   cal0_src 0 vdd 0 0
ecal1   cal1_src 0 vdd 0 0
ecal2   cal2_src 0 vdd 0 0
ecal3   cal3_src 0 vdd 0 0
ecal4   cal4_src 0 vdd 0 0
ecal5   cal5_src 0 vdd 0 0
ecal6   cal6_src 0 vdd 0 0
ecal7   cal7_src 0 vdd 0 1

* driver impedance
rsel0   sel0_src sel0 500
rsel1   sel1_src sel1 500
rsel2   sel2_src sel2 500
rsel3   sel3_src sel3 500
rsel4   sel4_src sel4 500
rsel5   sel5_src sel5 500
rsel6   sel6_src sel6 500
rsel7   sel7_src sel7 500
rsel8   sel8_src sel8 500
rsel9   sel9_src sel9 500
rsel10  sel10_src sel10 500
rsel11  sel11_src sel11 500
rsel12  sel12_src sel12 500
rsel13  sel13_src sel13 500
rsel14  sel14_src sel14 500
rsel15  sel15_src sel15 500
rsel16  sel16_src sel16 500
rsel17  sel17_src sel17 500
rsel18  sel18_src sel18 500
rsel19  sel19_src sel19 500
rsel20  sel20_src sel20 500
rsel21  sel21_src sel21 500
rsel22  sel22_src sel22 500
rsel23  sel23_src sel23 500
rsel24  sel24_src sel24 500
rsel25  sel25_src sel25 500
rsel26  sel26_src sel26 500
rsel27  sel27_src sel27 500
rsel28  sel28_src sel28 500
rsel29  sel29_src sel29 500
rsel30  sel30_src sel30 500
rsel31  sel31_src sel31 500
rsel32  sel32_src sel32 500
rfsel0  fsel0_src fsel0 500
rfsel1  fsel1_src fsel1 500
rfsel2  fsel2_src fsel2 500
rfsel3  fsel3_src fsel3 500
rfsel4  fsel4_src fsel4 500
rftop   ftop_src ftop 500
rcal0   cal0_src cal0 500
rcal1   cal1_src cal1 500
rcal2   cal2_src cal2 500
rcal3   cal3_src cal3 500
rcal4   cal4_src cal4 500
rcal5   cal5_src cal5 500
rcal6   cal6_src cal6 500
rcal7   cal7_src cal7 500

*==============================================================================
* DAC and load
*==============================================================================
xdac vrefh vrefl ibias
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ fsel0 fsel1 fsel2 fsel3 fsel4 ftop cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7
+ 0 vout vdd 0 crudac_analog
cload vout 0 {cload}
