crudac outamp_loop bench
* ------------------------------------------------------------------------------
* outamp_loop.sp
* Output amplifier loop gain at both ends of the range
* ------------------------------------------------------------------------------
.include $ROOT/benches/static_dac.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdac.tree) v(xdac.sum)
* equal drive on both references keeps the cal current still
alter @vrefh[acmag] = 1
alter @vrefl[acmag] = 1

* code 0
ac dec 20 1 1g
let loop = v(xdac.sum)/(v(xdac.tree) - v(xdac.sum))
wrdata outamp_low.txt loop

* code 1023, node 1 of segment 31
alter @esel0[gain] = 0
alter @esel1[gain] = 0
alter @esel31[gain] = 1
alter @esel32[gain] = 1
alter @efsel0[gain] = 1
alter @efsel1[gain] = 1
alter @efsel2[gain] = 1
alter @efsel3[gain] = 1
alter @efsel4[gain] = 1
ac dec 20 1 1g
let loop = v(xdac.sum)/(v(xdac.tree) - v(xdac.sum))
wrdata outamp_high.txt loop
.endc
.end
