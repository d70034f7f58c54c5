crudac noise bench
* ------------------------------------------------------------------------------
* noise.sp
* Output noise and supply rejection at code 512
* ------------------------------------------------------------------------------
.include $ROOT/benches/static_dac.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 512, segment 16 at f = 0, cal 128
alter @esel0[gain] = 0
alter @esel1[gain] = 0
alter @esel16[gain] = 1
alter @esel17[gain] = 1

* The noise analysis solves its gain with its input source alone at unit
* drive, so onoise over inoise is the supply transfer to VOUT on the same
* operating point, and no ac sweep needs a second one.
alter @vvdd[acmag] = 1
noise v(vout) vvdd dec 20 0.1 1meg 1

* spectra and the feedback resistor's two parts
setplot noise1
let rf_body = v("onoise_r.xdac.xout.xr1.rbody")
let rf_head = v("onoise_r.xdac.xout.xr1.rhead")
wrdata noise.txt onoise_spectrum inoise_spectrum rf_body rf_head
rusage all
.endc
.end
