crudac power-down bench
* ------------------------------------------------------------------------------
* pdown.sp
* Power-down at code 512, updates in it, release
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.model stimulus d_source(input_file="$ROOT/benches/pdown.vec")

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vvdd) i(vrefh) i(vrefl)
option method=gear klu
tran 10n 45u 0 200n uic
wrdata pdown.txt v(vout) i(vvdd) i(vrefh) i(vrefl)
rusage all
.endc
.end
