crudac wrdata probe
* ------------------------------------------------------------------------------
* wrdata_probe.cir
* RC files for the wrdata reader tests
* ------------------------------------------------------------------------------

* written in this folder by ngspice -b wrdata_probe.cir
v1 a 0 dc 1 ac 1 pulse(0 1 0 1n 1n 1 2)
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1k 1meg
wrdata wrdata_ac.txt v(b) v(a)
tran 0.5u 2u 0 0.1u
linearize
wrdata wrdata_tran.txt v(b) v(a)
unset wr_vecnames
wrdata wrdata_tran_plain.txt v(b) v(a)
.endc
.end
