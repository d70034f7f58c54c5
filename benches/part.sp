crudac part bench
* ------------------------------------------------------------------------------
* part.sp
* One part at transistor level, written by part_deck.py
* ------------------------------------------------------------------------------
* Generated from the state table of benches/part_deck.py; edit that file.

.include $ROOT/cells/crudac_analog.sp

* The corner's supply reaches the control section through this vector, which
* is evaluated again on every reset.
.csparam supply = {vdd}

* supplies and references
vvdd   vdd_src    0      {vdd}
rvdd   vdd_src    vdd    1
cvdd   vdd        0      100p
vrefh  vrefh_src  0      {vrefh}
rrefh  vrefh_src  vrefh  10
vrefl  vrefl_src  0      {vrefl}
rrefl  vrefl_src  vrefl  10
iibias 0          ibias  {ibias}

* temperature probe, not connected to the DAC
btemp  temp_probe 0      v=temper
rtemp  temp_probe 0      1k

* states, 25 of them, each held 20 us
vstate   state      0      pwl(0 0 20u 0 21u 1 40u 1 41u 2 60u 2 61u 3 80u 3 81u 4
+ 100u 4 101u 5 120u 5 121u 6 140u 6 141u 7 160u 7 161u 8 180u 8 181u 9 200u 9 201u 10
+ 220u 10 221u 11 240u 11 241u 12 260u 12 261u 13 280u 13 281u 14 300u 14 301u 15
+ 320u 15 321u 16 340u 16 341u 17 360u 17 361u 18 380u 18 381u 19 400u 19 401u 20
+ 420u 20 421u 21 440u 21 441u 22 460u 22 461u 23 480u 23 481u 24 500u 24 501u 0
+ )
rstate   state      0      1k

* digital inputs
bsel0    sel0_src  0 v={vdd}*pwl(v(state), -0.3,1, 0.3,1, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel0    sel0_src  a_sel0  500
bsel1    sel1_src  0 v={vdd}*pwl(v(state), -0.3,1, 0.3,1, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel1    sel1_src  a_sel1  500
bsel2    sel2_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,1, 1.3,1, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel2    sel2_src  a_sel2  500
bsel3    sel3_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,1, 1.3,1, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel3    sel3_src  a_sel3  500
bsel4    sel4_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,1, 2.3,1,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel4    sel4_src  a_sel4  500
bsel5    sel5_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,1, 2.3,1,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel5    sel5_src  a_sel5  500
bsel6    sel6_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,1, 3.3,1, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel6    sel6_src  a_sel6  500
bsel7    sel7_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,1, 3.3,1, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel7    sel7_src  a_sel7  500
bsel8    sel8_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,1, 4.3,1, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel8    sel8_src  a_sel8  500
bsel9    sel9_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,1, 4.3,1, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel9    sel9_src  a_sel9  500
bsel10   sel10_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,1, 5.3,1, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel10   sel10_src  a_sel10  500
bsel11   sel11_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,1, 5.3,1, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel11   sel11_src  a_sel11  500
bsel12   sel12_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,1, 6.3,1, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel12   sel12_src  a_sel12  500
bsel13   sel13_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,1, 6.3,1, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel13   sel13_src  a_sel13  500
bsel14   sel14_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,1, 7.3,1, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel14   sel14_src  a_sel14  500
bsel15   sel15_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,1, 7.3,1, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel15   sel15_src  a_sel15  500
bsel16   sel16_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,1, 8.3,1,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,1, 17.3,1, 17.7,1, 18.3,1, 18.7,1,
+ 19.3,1, 19.7,1, 20.3,1, 20.7,1, 21.3,1, 21.7,1, 22.3,1, 22.7,1, 23.3,1, 23.7,1,
+ 24.3,1)
rsel16   sel16_src  a_sel16  500
bsel17   sel17_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,1, 8.3,1,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,1, 17.3,1, 17.7,1, 18.3,1, 18.7,1,
+ 19.3,1, 19.7,1, 20.3,1, 20.7,1, 21.3,1, 21.7,1, 22.3,1, 22.7,1, 23.3,1, 23.7,1,
+ 24.3,1)
rsel17   sel17_src  a_sel17  500
bsel18   sel18_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,1, 9.3,1, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel18   sel18_src  a_sel18  500
bsel19   sel19_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,1, 9.3,1, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel19   sel19_src  a_sel19  500
bsel20   sel20_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,1, 10.3,1, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel20   sel20_src  a_sel20  500
bsel21   sel21_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,1, 10.3,1, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel21   sel21_src  a_sel21  500
bsel22   sel22_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,1, 11.3,1, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel22   sel22_src  a_sel22  500
bsel23   sel23_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,1, 11.3,1, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel23   sel23_src  a_sel23  500
bsel24   sel24_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,1, 12.3,1, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel24   sel24_src  a_sel24  500
bsel25   sel25_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,1, 12.3,1, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel25   sel25_src  a_sel25  500
bsel26   sel26_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,1, 13.3,1, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel26   sel26_src  a_sel26  500
bsel27   sel27_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,1, 13.3,1, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel27   sel27_src  a_sel27  500
bsel28   sel28_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,1,
+ 14.3,1, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel28   sel28_src  a_sel28  500
bsel29   sel29_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,1,
+ 14.3,1, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel29   sel29_src  a_sel29  500
bsel30   sel30_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,1, 15.3,1, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel30   sel30_src  a_sel30  500
bsel31   sel31_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,1, 15.3,1, 15.7,1, 16.3,1, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel31   sel31_src  a_sel31  500
bsel32   sel32_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,1, 16.3,1, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rsel32   sel32_src  a_sel32  500
bfsel0   fsel0_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,1, 16.3,1, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rfsel0   fsel0_src  a_fsel0  500
bfsel1   fsel1_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rfsel1   fsel1_src  a_fsel1  500
bfsel2   fsel2_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rfsel2   fsel2_src  a_fsel2  500
bfsel3   fsel3_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rfsel3   fsel3_src  a_fsel3  500
bfsel4   fsel4_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rfsel4   fsel4_src  a_fsel4  500
bftop    ftop_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rftop    ftop_src  a_ftop  500
bcal0    cal0_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,1, 18.3,1, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rcal0    cal0_src  a_cal0  500
bcal1    cal1_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,1,
+ 19.3,1, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rcal1    cal1_src  a_cal1  500
bcal2    cal2_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,1, 20.3,1, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rcal2    cal2_src  a_cal2  500
bcal3    cal3_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,1, 21.3,1, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rcal3    cal3_src  a_cal3  500
bcal4    cal4_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,1, 22.3,1, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rcal4    cal4_src  a_cal4  500
bcal5    cal5_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,1, 23.3,1, 23.7,0,
+ 24.3,0)
rcal5    cal5_src  a_cal5  500
bcal6    cal6_src  0 v={vdd}*pwl(v(state), -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0,
+ 2.7,0, 3.3,0, 3.7,0, 4.3,0, 4.7,0, 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0,
+ 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0, 11.3,0, 11.7,0, 12.3,0, 12.7,0, 13.3,0, 13.7,0,
+ 14.3,0, 14.7,0, 15.3,0, 15.7,0, 16.3,0, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,1,
+ 24.3,1)
rcal6    cal6_src  a_cal6  500
bcal7    cal7_src  0 v={vdd}*pwl(v(state), -0.3,1, 0.3,1, 0.7,1, 1.3,1, 1.7,1, 2.3,1,
+ 2.7,1, 3.3,1, 3.7,1, 4.3,1, 4.7,1, 5.3,1, 5.7,1, 6.3,1, 6.7,1, 7.3,1, 7.7,1, 8.3,1,
+ 8.7,1, 9.3,1, 9.7,1, 10.3,1, 10.7,1, 11.3,1, 11.7,1, 12.3,1, 12.7,1, 13.3,1, 13.7,1,
+ 14.3,1, 14.7,1, 15.3,1, 15.7,1, 16.3,1, 16.7,0, 17.3,0, 17.7,0, 18.3,0, 18.7,0,
+ 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,0, 23.3,0, 23.7,0,
+ 24.3,0)
rcal7    cal7_src  a_cal7  500

* DAC and load
xdac vrefh vrefl ibias a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8
+ a_sel9 a_sel10 a_sel11 a_sel12 a_sel13 a_sel14 a_sel15 a_sel16 a_sel17 a_sel18
+ a_sel19 a_sel20 a_sel21 a_sel22 a_sel23 a_sel24 a_sel25 a_sel26 a_sel27 a_sel28
+ a_sel29 a_sel30 a_sel31 a_sel32 a_fsel0 a_fsel1 a_fsel2 a_fsel3 a_fsel4 a_ftop a_cal0
+ a_cal1 a_cal2 a_cal3 a_cal4 a_cal5 a_cal6 a_cal7 0 vout vdd 0 crudac_analog
cload vout 0 {cload}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
set readings = ( v(state) v(temp_probe) v(vdd) v(vrefh) v(vrefl) v(xdac.even)
+ v(xdac.odd) v(xdac.e) v(xdac.o) v(xdac.tree) v(xdac.sum) v(vout) v(xdac.xfine.n1)
+ v(xdac.xfine.n2) v(xdac.xfine.n3) v(xdac.xfine.n4) v(xdac.xfine.n5) v(xdac.xfine.n6)
+ v(xdac.xfine.n7) v(xdac.xfine.n8) v(xdac.xfine.n9) v(xdac.xfine.n10)
+ v(xdac.xfine.n11) v(xdac.xfine.n12) v(xdac.xfine.n13) v(xdac.xfine.n14)
+ v(xdac.xfine.n15) v(xdac.xfine.n16) v(xdac.xfine.n17) v(xdac.xfine.n18)
+ v(xdac.xfine.n19) v(xdac.xfine.n20) v(xdac.xfine.n21) v(xdac.xfine.n22)
+ v(xdac.xfine.n23) v(xdac.xfine.n24) v(xdac.xfine.n25) v(xdac.xfine.n26)
+ v(xdac.xfine.n27) v(xdac.xfine.n28) v(xdac.xfine.n29) v(xdac.xfine.n30)
+ v(xdac.xfine.n31)
+ )
save $readings

* The operating point at time 0 starts from zero with gmin stepping, and
* noopiter skips the direct attempt that fails there. Gear, because the
* trapezoidal rule rings on the stiff modes after each step. Only the
* settled end of each dwell is read, so the step control is loose
* (trtol 50, reltol 1e-4): the readings move by 0.012 uV against
* reltol 1e-5 at a quarter of the time points. reset clears options,
* so they are set again after each one. Where gmin and source stepping
* both fail, ngspice takes the operating point from a transient of its
* own, whose default 10 us ends before the cal-DAC's unit gates settle,
* so it runs for 100 us.
option reltol=1e-4 trtol=50 noopiter method=gear klu
optran 0 1 1 100n 100u 0
let corner_supply = supply
let corner_temp = 0
tran 10u 520u 0 1u
let corner_temp = v(temp_probe)[0]
linearize
wrdata part_corner.txt $readings
destroy all

* final-test trim conditions
alterparam vdd = 1.8
reset
option temp=27 reltol=1e-4 trtol=50 noopiter method=gear klu
optran 0 1 1 100n 100u 0
tran 10u 520u 0 1u
linearize
wrdata part_trim.txt $readings
destroy all

* corner's first point again, from zero, to show the draw held
alterparam vdd = $&corner_supply
reset
option temp=$&corner_temp reltol=1e-4 trtol=50 noopiter method=gear klu
optran 0 1 1 100n 100u 0
tran 10u 10u 0 1u
linearize
wrdata part_repeat.txt $readings
rusage all
.endc
.end
