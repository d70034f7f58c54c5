crudac vtoi_loop bench
* ------------------------------------------------------------------------------
* vtoi_loop.sp
* V-to-I converter loop gain
* ------------------------------------------------------------------------------
.include $ROOT/benches/static_dac.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrefh) v(xdac.xvtoi.top)
* the top reference alone, so that only the loop moves the string top
alter @vrefh[acmag] = 1
ac dec 20 1 1g
let loop = v(xdac.xvtoi.top)/(v(vrefh) - v(xdac.xvtoi.top))
wrdata vtoi.txt loop
.endc
.end
