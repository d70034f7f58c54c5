crudac tapbuf_loop bench
* ------------------------------------------------------------------------------
* tapbuf_loop.sp
* Tap buffer loop gain at both ends of the string
* ------------------------------------------------------------------------------
.include $ROOT/benches/static_dac.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdac.even) v(xdac.odd) v(xdac.e) v(xdac.o)
alter @vrefh[acmag] = 1
alter @vrefl[acmag] = 1

* segment 0, E on tap 0 and O on tap 1
ac dec 20 1 1g
let loop_e = v(xdac.e)/(v(xdac.even) - v(xdac.e))
let loop_o = v(xdac.o)/(v(xdac.odd) - v(xdac.o))
wrdata tapbuf_e_low.txt loop_e
wrdata tapbuf_o_low.txt loop_o

* segment 31, E on tap 32 and O on tap 31
alter @esel0[gain] = 0
alter @esel1[gain] = 0
alter @esel31[gain] = 1
alter @esel32[gain] = 1
ac dec 20 1 1g
let loop_e = v(xdac.e)/(v(xdac.even) - v(xdac.e))
let loop_o = v(xdac.o)/(v(xdac.odd) - v(xdac.o))
wrdata tapbuf_e_high.txt loop_e
wrdata tapbuf_o_high.txt loop_o
.endc
.end
