crudac powerup bench
* ------------------------------------------------------------------------------
* powerup.sp
* Output during fast and slow supply ramps
* ------------------------------------------------------------------------------
.include $ROOT/cells/crudac_analog.sp

*==============================================================================
* supplies and references
*==============================================================================
* fast edge, 1 us, and slow limit, 0.5 ms, one at a time by the gains. The
* slow ramp takes its first 0.3 V in 1 us, as fast as the fast edge: from
* zero supply at 105 C the integrator took 0.3 ns steps for 2 us there
* while the buses discharged, 15 CPU-minutes at ff_hot. The DC sweep that
* it replaces began at 0.7 V.
vfast  fast    0 dc 0 pwl(0 0 1u {vdd})
vslow  slow    0 dc 0 pwl(0 0 1u 0.3 0.5m {vdd})
efast  vdd_src vdd_b fast 0 1
eslow  vdd_b   0     slow 0 0
rvdd   vdd_src vdd 1
cvdd   vdd 0 100p
vrefh  vrefh_src 0 {vrefh}
rrefh  vrefh_src vrefh 10
vrefl  vrefl_src 0 {vrefl}
rrefl  vrefl_src vrefl 10
* host's bias output from its own rail, up first, which stops at the rail
* while power-down opens the input
vhost  host      0 {vdd}
bibias host      ibias i={ibias}*tanh(v(host, ibias)/0.1)

*==============================================================================
* host logic level, one case a run
*==============================================================================
* up before the analog supply
vfirst  first 0 {vdd}
* unpowered until 50 us after the fast or the slow ramp
vlate   late      0 dc 0 pwl(0 0 51u 0 51.5u {vdd})
vlates  late_slow 0 dc 0 pwl(0 0 551u 0 551.5u {vdd})

* level = gain times first, the analog supply or late, one gain at a time
efirst  level_src  level_a  first     0 0
efollow level_a    level_b  vdd       0 0
elate   level_b    level_c  late      0 0
elates  level_c    0        late_slow 0 0
rlevel  level_src  on       500

* power-down from the host, high from the start and released after the fast
* ramp or, on the slow ramp, before the supply detector trips (0.6 V)
vpdf    pd_fast   0 dc 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vpds    pd_slow   0 dc 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
epdf    pd_src    pd_b     pd_fast   0 0
epds    pd_b      0        pd_slow   0 0
rpd     pd_src    pd       500

*==============================================================================
* DAC at the reset decode (taps 0 and 1, cal 128) and load
*==============================================================================
xdac vrefh vrefl ibias
+ on on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 on pd
+ vout vdd 0 crudac_analog
cload vout 0 {cload}

* buses left at the top reference by leakage
.ic v(xdac.even)={vrefh} v(xdac.odd)={vrefh}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd)

* The slow limit is a supply ramp 500 times slower than the fast edge and
* 50 times slower than the hold's own release ramp, which passes every
* level quasi-statically. A DC sweep does not serve: in the kit's hsa mode
* Newton does not converge from the last point, so every level restarts
* gmin stepping (about 20 s of crudac_analog at tt), and DC levels miss a
* fault of the release order at a slowly rising supply.

* Gear, since the trapezoidal rule rings on the bus release: at ff_hot it
* read the slow peak 11 mV above runs at reltol 1e-4 and 1e-5, and Gear at
* the default tolerances lands within 1 mV of them. KLU halves the time of
* Sparse 1.3.
option method=gear klu

* logic first
alter @efirst[gain] = 1
tran 0.1u 16u 0 0.25u
meas tran ramp_first max v(vout)
set ramp_first = "$&ramp_first"
wrdata powerup_first.txt v(vdd) v(vout)
alter @efast[gain] = 0
alter @eslow[gain] = 1
tran 1u 0.52m 0 5u
meas tran slow_first max v(vout)
set slow_first = "$&slow_first"

* logic with the supply
alter @efirst[gain] = 0
alter @efollow[gain] = 1
tran 1u 0.52m 0 5u
meas tran slow_follow max v(vout)
set slow_follow = "$&slow_follow"
alter @eslow[gain] = 0
alter @efast[gain] = 1
tran 0.1u 16u 0 0.25u
meas tran ramp_follow max v(vout)
set ramp_follow = "$&ramp_follow"

* logic unpowered, every input low
alter @efollow[gain] = 0
alter @elate[gain] = 1
tran 0.1u 66u 0 0.5u
meas tran ramp_late max v(vout)
meas tran final_late avg v(vout) from=60u to=65u
set ramp_late = "$&ramp_late"
wrdata powerup_late.txt v(vdd) v(vout)
alter @elate[gain] = 0
alter @elates[gain] = 1
alter @efast[gain] = 0
alter @eslow[gain] = 1
tran 1u 0.566m 0 5u
meas tran slow_late max v(vout)
set slow_late = "$&slow_late"

* logic first, power-down held through the ramp
alter @elates[gain] = 0
alter @efirst[gain] = 1
alter @eslow[gain] = 0
alter @efast[gain] = 1
alter @epdf[gain] = 1
tran 0.1u 36u 0 0.25u
meas tran ramp_pd max v(vout)
meas tran final_pd avg v(vout) from=34u to=36u
set ramp_pd = "$&ramp_pd"
set final_pd = "$&final_pd"
wrdata powerup_pd.txt v(vdd) v(vout)
alter @epdf[gain] = 0
alter @epds[gain] = 1
alter @efast[gain] = 0
alter @eslow[gain] = 1
tran 1u 0.52m 0 5u
meas tran slow_pd max v(vout)
set slow_pd = "$&slow_pd"

let peak = $ramp_first
foreach figure $ramp_follow $ramp_late $slow_first $slow_follow $slow_late $ramp_pd $slow_pd
  if $figure > peak
    let peak = $figure
  end
end
echo "peak_v = $&peak"
echo "pd_fast_peak_v = $ramp_pd"
echo "pd_slow_peak_v = $slow_pd"
echo "pd_final_v = $final_pd"
.endc
.end
