crudac supply bench
* ------------------------------------------------------------------------------
* supply.sp
* Analog supply current at the extreme codes
* ------------------------------------------------------------------------------

.include $ROOT/cells/crudac_analog.sp

*==============================================================================
* supplies and references
*==============================================================================
vvdd   vdd_src 0 pwl(0 0 5u {vdd})
rvdd   vdd_src vdd 1
cvdd   vdd 0 100p
vrefh  vrefh_src 0 {vrefh}
rrefh  vrefh_src vrefh 10
vrefl  vrefl_src 0 {vrefl}
rrefl  vrefl_src vrefl 10
iibias 0 ibias {ibias}

*==============================================================================
* codes 0 and 1023 at cal 0 and 255
*==============================================================================
* 0 to 20 us code 0 cal 0, then cal 255, code 1023 cal 255, code 1023 cal 0
vlowcode  lowcode  0 pwl(0 {vdd} 35u {vdd} 35.5u 0)
vhighcode highcode 0 pwl(0 0 35u 0 35.5u {vdd})
vcalall   calall   0 pwl(0 0 20u 0 20.5u {vdd} 50u {vdd} 50.5u 0)

* driver impedance
rsel0   lowcode  a_sel0   500
rsel1   lowcode  a_sel1   500
rsel2   0        a_sel2   500
rsel3   0        a_sel3   500
rsel4   0        a_sel4   500
rsel5   0        a_sel5   500
rsel6   0        a_sel6   500
rsel7   0        a_sel7   500
rsel8   0        a_sel8   500
rsel9   0        a_sel9   500
rsel10  0        a_sel10  500
rsel11  0        a_sel11  500
rsel12  0        a_sel12  500
rsel13  0        a_sel13  500
rsel14  0        a_sel14  500
rsel15  0        a_sel15  500
rsel16  0        a_sel16  500
rsel17  0        a_sel17  500
rsel18  0        a_sel18  500
rsel19  0        a_sel19  500
rsel20  0        a_sel20  500
rsel21  0        a_sel21  500
rsel22  0        a_sel22  500
rsel23  0        a_sel23  500
rsel24  0        a_sel24  500
rsel25  0        a_sel25  500
rsel26  0        a_sel26  500
rsel27  0        a_sel27  500
rsel28  0        a_sel28  500
rsel29  0        a_sel29  500
rsel30  0        a_sel30  500
rsel31  highcode a_sel31  500
rsel32  highcode a_sel32  500
rfsel0  highcode a_fsel0  500
rfsel1  0        a_fsel1  500
rfsel2  0        a_fsel2  500
rfsel3  0        a_fsel3  500
rfsel4  0        a_fsel4  500
rftop   0        a_ftop   500
rcal0   calall   a_cal0   500
rcal1   calall   a_cal1   500
rcal2   calall   a_cal2   500
rcal3   calall   a_cal3   500
rcal4   calall   a_cal4   500
rcal5   calall   a_cal5   500
rcal6   calall   a_cal6   500
rcal7   calall   a_cal7   500

*==============================================================================
* DAC and load
*==============================================================================
xdac vrefh vrefl ibias
+ a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10
+ a_sel11 a_sel12 a_sel13 a_sel14 a_sel15 a_sel16 a_sel17 a_sel18 a_sel19 a_sel20 a_sel21
+ a_sel22 a_sel23 a_sel24 a_sel25 a_sel26 a_sel27 a_sel28 a_sel29 a_sel30 a_sel31 a_sel32
+ a_fsel0 a_fsel1 a_fsel2 a_fsel3 a_fsel4 a_ftop a_cal0 a_cal1 a_cal2 a_cal3 a_cal4
+ a_cal5 a_cal6 a_cal7 0
+ vout vdd 0 crudac_analog
cload vout 0 {cload}

.control
set num_threads=1
save i(vvdd) v(vout)
* Gear, as the part and power-up decks, and KLU for speed
option method=gear klu
tran 20n 65u 0 50n uic
meas tran idd0 avg i(vvdd) from=15u to=20u
meas tran idd1 avg i(vvdd) from=30u to=35u
meas tran idd2 avg i(vvdd) from=45u to=50u
meas tran idd3 avg i(vvdd) from=60u to=65u
let idd = -1e6 * idd0
if -1e6 * idd1 > idd
  let idd = -1e6 * idd1
end
if -1e6 * idd2 > idd
  let idd = -1e6 * idd2
end
if -1e6 * idd3 > idd
  let idd = -1e6 * idd3
end
echo "idd_ua = $&idd"
.endc
.end
