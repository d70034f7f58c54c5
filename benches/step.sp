crudac step bench
* ------------------------------------------------------------------------------
* step.sp
* Full-scale steps and short code sequence
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.model stimulus d_source(input_file="$ROOT/benches/step.vec")

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
* Gear, as the part and power-up decks, and KLU for speed
option method=gear klu
tran 10n 85u 0 20n uic
wrdata vout.txt v(vout)
.endc
.end
