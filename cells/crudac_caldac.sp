* ------------------------------------------------------------------------------
* crudac_caldac.sp
* Binary-weighted PMOS cal-DAC steered between sum and out
* ------------------------------------------------------------------------------
.subckt crudac_caldac cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 ical ihalf sum out vdd vss

* binary cells
* Every cell is 2^b copies of one unit pair (W 1 um, L 20 um each device), set
* by m. The copies share one draw, so mult, which the kit's mismatch term
* divides by, is set to the same count: the draw then has the spread of the
* mean of 2^b independent units, and the unit's own width keeps its
* narrow-width threshold, which a wider or fingered device would not.
xdiodeu   diode_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=128  m=128  $ 128 units, the half-scale reference
xdiodel   ical       ical  diode_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=128  m=128  $ matches xdiodeu
xcell0u   cell0_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1    m=1    $ series pair, 40 um long for 0.7 % sigma
xcell0l   cell0      ical  cell0_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1    m=1    $ matches xcell0u
xcell1u   cell1_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=2    m=2    $ 2 units
xcell1l   cell1      ical  cell1_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=2    m=2    $ matches xcell1u
xcell2u   cell2_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=4    m=4    $ 4 units
xcell2l   cell2      ical  cell2_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=4    m=4    $ matches xcell2u
xcell3u   cell3_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=8    m=8    $ 8 units
xcell3l   cell3      ical  cell3_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=8    m=8    $ matches xcell3u
xcell4u   cell4_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=16   m=16   $ 16 units
xcell4l   cell4      ical  cell4_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=16   m=16   $ matches xcell4u
xcell5u   cell5_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=32   m=32   $ 32 units
xcell5l   cell5      ical  cell5_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=32   m=32   $ matches xcell5u
xcell6u   cell6_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=64   m=64   $ 64 units
xcell6l   cell6      ical  cell6_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=64   m=64   $ matches xcell6u
xcell7u   cell7_mid  ical  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=128  m=128  $ 128 units
xcell7l   cell7      ical  cell7_mid  vdd  sky130_fd_pr__pfet_01v8  w=1  l=20  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=128  m=128  $ matches xcell7u

* steering switches
xsum0  sum  cal0_buf  cell0  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ low density, low V_SG
xout0  out  cal0_b    cell0  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matches the sum side
xsum1  sum  cal1_buf  cell1  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ low density, low V_SG
xout1  out  cal1_b    cell1  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matches the sum side
xsum2  sum  cal2_buf  cell2  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ low density, low V_SG
xout2  out  cal2_b    cell2  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matches the sum side
xsum3  sum  cal3_buf  cell3  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ width tracks weight from bit 3
xout3  out  cal3_b    cell3  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matches the sum side
xsum4  sum  cal4_buf  cell4  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ width tracks weight from bit 3
xout4  out  cal4_b    cell4  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matches the sum side
xsum5  sum  cal5_buf  cell5  vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ width tracks weight from bit 3
xout5  out  cal5_b    cell5  vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matches the sum side
xsum6  sum  cal6_buf  cell6  vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ width tracks weight from bit 3
xout6  out  cal6_b    cell6  vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matches the sum side
xsum7  sum  cal7_buf  cell7  vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.15  nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ width tracks weight from bit 3
xout7  out  cal7_b    cell7  vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.15  nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ matches the sum side

* switch drivers
xinvp0  cal0_b    cal0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn0  cal0_b    cal0    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp0  cal0_buf  cal0_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn0  cal0_buf  cal0_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xinvp1  cal1_b    cal1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn1  cal1_b    cal1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp1  cal1_buf  cal1_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn1  cal1_buf  cal1_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xinvp2  cal2_b    cal2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn2  cal2_b    cal2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp2  cal2_buf  cal2_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn2  cal2_buf  cal2_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xinvp3  cal3_b    cal3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn3  cal3_b    cal3    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp3  cal3_buf  cal3_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn3  cal3_buf  cal3_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xinvp4  cal4_b    cal4    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn4  cal4_b    cal4    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp4  cal4_buf  cal4_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn4  cal4_buf  cal4_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xinvp5  cal5_b    cal5    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn5  cal5_b    cal5    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp5  cal5_buf  cal5_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn5  cal5_buf  cal5_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xinvp6  cal6_b    cal6    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn6  cal6_b    cal6    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp6  cal6_buf  cal6_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn6  cal6_buf  cal6_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xinvp7  cal7_b    cal7    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xinvn7  cal7_b    cal7    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter
xbufp7  cal7_buf  cal7_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum inverter
xbufn7  cal7_buf  cal7_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter

* half-scale path
xhalf  sum  vdd  ihalf  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ drop under 25 mV at 7.5 uA

* wire estimates
cwsum    sum    vss  20f  $ wire estimate
cwout    out    vss  20f  $ wire estimate
cwical   ical   vss  50f  $ wire estimate
cwihalf  ihalf  vss  10f  $ wire estimate
.ends crudac_caldac
