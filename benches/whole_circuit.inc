* ------------------------------------------------------------------------------
* whole_circuit.inc
* DAC with its logic, supplies and load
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
* host's bias output, 10 uA from its own rail, up before the DAC; it stops
* at the rail once power-down opens the input
vhost  host      0 {vdd}
bibias host      ibias i={ibias}*tanh(v(host, ibias)/0.1)

*==============================================================================
* DAC and load
*==============================================================================
xdac vrefh vrefl ibias
+ a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10
+ a_sel11 a_sel12 a_sel13 a_sel14 a_sel15 a_sel16 a_sel17 a_sel18 a_sel19 a_sel20 a_sel21
+ a_sel22 a_sel23 a_sel24 a_sel25 a_sel26 a_sel27 a_sel28 a_sel29 a_sel30 a_sel31 a_sel32
+ a_fsel0 a_fsel1 a_fsel2 a_fsel3 a_fsel4 a_ftop a_cal0 a_cal1 a_cal2 a_cal3 a_cal4
+ a_cal5 a_cal6 a_cal7 a_pd
+ vout vdd 0 crudac_analog
cload vout 0 {cload}

*==============================================================================
* logic in co-simulation
*==============================================================================
astim [
+ d_clk d_rst_n d_code_load d_update d_knot_we d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_addr5 d_addr4 d_addr3 d_addr2 d_addr1
+ d_addr0 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_pd d_knot_re
+ ] stimulus

alogic [
+ d_clk d_rst_n d_code_load d_update d_knot_we d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_addr5 d_addr4 d_addr3 d_addr2 d_addr1
+ d_addr0 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_pd d_knot_re
+ ] [
+ d_sel32 d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23
+ d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13
+ d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3
+ d_sel2 d_sel1 d_sel0 d_ftop d_fsel4 d_fsel3 d_fsel2 d_fsel1 d_fsel0 d_cal7
+ d_cal6 d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_rdata7 d_rdata6 d_rdata5
+ d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0 d_pdout
+ ] crudac_cosim

abridge [
+ d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10
+ d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21
+ d_sel22 d_sel23 d_sel24 d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31 d_sel32
+ d_fsel0 d_fsel1 d_fsel2 d_fsel3 d_fsel4 d_ftop d_cal0 d_cal1 d_cal2 d_cal3 d_cal4
+ d_cal5 d_cal6 d_cal7 d_pdout
+ ] [
+ b_sel0 b_sel1 b_sel2 b_sel3 b_sel4 b_sel5 b_sel6 b_sel7 b_sel8 b_sel9 b_sel10
+ b_sel11 b_sel12 b_sel13 b_sel14 b_sel15 b_sel16 b_sel17 b_sel18 b_sel19 b_sel20 b_sel21
+ b_sel22 b_sel23 b_sel24 b_sel25 b_sel26 b_sel27 b_sel28 b_sel29 b_sel30 b_sel31 b_sel32
+ b_fsel0 b_fsel1 b_fsel2 b_fsel3 b_fsel4 b_ftop b_cal0 b_cal1 b_cal2 b_cal3 b_cal4
+ b_cal5 b_cal6 b_cal7 b_pd
+ ] to_analog

* driver impedance
rsel0   b_sel0   a_sel0   500
rsel1   b_sel1   a_sel1   500
rsel2   b_sel2   a_sel2   500
rsel3   b_sel3   a_sel3   500
rsel4   b_sel4   a_sel4   500
rsel5   b_sel5   a_sel5   500
rsel6   b_sel6   a_sel6   500
rsel7   b_sel7   a_sel7   500
rsel8   b_sel8   a_sel8   500
rsel9   b_sel9   a_sel9   500
rsel10  b_sel10  a_sel10  500
rsel11  b_sel11  a_sel11  500
rsel12  b_sel12  a_sel12  500
rsel13  b_sel13  a_sel13  500
rsel14  b_sel14  a_sel14  500
rsel15  b_sel15  a_sel15  500
rsel16  b_sel16  a_sel16  500
rsel17  b_sel17  a_sel17  500
rsel18  b_sel18  a_sel18  500
rsel19  b_sel19  a_sel19  500
rsel20  b_sel20  a_sel20  500
rsel21  b_sel21  a_sel21  500
rsel22  b_sel22  a_sel22  500
rsel23  b_sel23  a_sel23  500
rsel24  b_sel24  a_sel24  500
rsel25  b_sel25  a_sel25  500
rsel26  b_sel26  a_sel26  500
rsel27  b_sel27  a_sel27  500
rsel28  b_sel28  a_sel28  500
rsel29  b_sel29  a_sel29  500
rsel30  b_sel30  a_sel30  500
rsel31  b_sel31  a_sel31  500
rsel32  b_sel32  a_sel32  500
rfsel0  b_fsel0  a_fsel0  500
rfsel1  b_fsel1  a_fsel1  500
rfsel2  b_fsel2  a_fsel2  500
rfsel3  b_fsel3  a_fsel3  500
rfsel4  b_fsel4  a_fsel4  500
rftop   b_ftop   a_ftop   500
rcal0   b_cal0   a_cal0   500
rcal1   b_cal1   a_cal1   500
rcal2   b_cal2   a_cal2   500
rcal3   b_cal3   a_cal3   500
rcal4   b_cal4   a_cal4   500
rcal5   b_cal5   a_cal5   500
rcal6   b_cal6   a_cal6   500
rcal7   b_cal7   a_cal7   500
rpd     b_pd     a_pd     500

.model crudac_cosim d_cosim(simulation="$ROOT/build/cosim/crudac_cosim.so" delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=500p t_fall=500p)
