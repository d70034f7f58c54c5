crudac glitch bench
* ------------------------------------------------------------------------------
* glitch.sp
* Major-carry glitch impulse, knots at zero
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.model stimulus d_source(input_file="$ROOT/benches/glitch.vec")

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
* Gear and KLU as in the step bench. The time step is held to 10 ns to give
* each 1 us impulse window at least 100 points.
option method=gear klu
tran 5n 49u 0 10n uic
wrdata vout.txt v(vout)
rusage all
.endc
.end
