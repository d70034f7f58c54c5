crudac powerup bench
* ------------------------------------------------------------------------------
* powerup.sp
* Output during supply ramp and slow supply sweep
* ------------------------------------------------------------------------------
.include $ROOT/cells/crudac_analog.sp

*==============================================================================
* supplies and references
*==============================================================================
vvdd   vdd_src 0 dc 0 pwl(0 0 1u {vdd})
rvdd   vdd_src vdd 1
cvdd   vdd 0 100p
vrefh  vrefh_src 0 {vrefh}
rrefh  vrefh_src vrefh 10
vrefl  vrefl_src 0 {vrefl}
rrefl  vrefl_src vrefl 10
iibias 0 ibias {ibias}

*==============================================================================
* host logic level, one case a run
*==============================================================================
* up before the analog supply
vfirst  first 0 {vdd}
* unpowered until 50 us after the ramp
vlate   late  0 dc 0 pwl(0 0 51u 0 51.5u {vdd})

* level = gain times first, the analog supply or late, one gain at a time
efirst  level_src  level_a  first 0 0
efollow level_a    level_b  vdd   0 0
elate   level_b    0        late  0 0
rlevel  level_src  on       500

*==============================================================================
* DAC at the reset decode (taps 0 and 1, cal 128) and load
*==============================================================================
xdac vrefh vrefl ibias
+ on on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 on
+ vout vdd 0 crudac_analog
cload vout 0 {cload}

* buses left at the top reference by leakage
.ic v(xdac.even)={vrefh} v(xdac.odd)={vrefh}

.control
set num_threads=1
save v(vout)

* The slow limit takes one operating point a supply level, since a DC sweep
* restarts gmin stepping at nearly every step of this circuit. The levels
* bracket the detector trip at every corner (0.95 to 1.55 V). They start at
* 0.7 V: below that every device is off at ss, -40 C, and the operating
* point follows the simulator's gmin (0.32 V at 1 pS, 4 mV at 1 fS, at
* 0.5 V), not the circuit. The transient ramp covers that range.

* logic first
alter @efirst[gain] = 1
tran 0.1u 16u 0 0.25u
meas tran ramp_first max v(vout)
set ramp_first = "$&ramp_first"
set sweep_first = 0
foreach supply 0.7 1.0 1.1 1.3 1.5 1.6
  alter vvdd dc = $supply
  op
  let level = v(vout)
  echo "first at $supply V: vout = $&level"
  if level > $sweep_first
    set sweep_first = "$&level"
  end
end
alter vvdd dc = 0

* logic with the supply
alter @efirst[gain] = 0
alter @efollow[gain] = 1
tran 0.1u 16u 0 0.25u
meas tran ramp_follow max v(vout)
set ramp_follow = "$&ramp_follow"
set sweep_follow = 0
foreach supply 0.7 1.0 1.1 1.3 1.5 1.6
  alter vvdd dc = $supply
  op
  let level = v(vout)
  echo "follow at $supply V: vout = $&level"
  if level > $sweep_follow
    set sweep_follow = "$&level"
  end
end
alter vvdd dc = 0

* logic unpowered, every input low
alter @efollow[gain] = 0
alter @elate[gain] = 1
tran 0.1u 66u 0 0.5u
meas tran ramp_late max v(vout)
meas tran final_late avg v(vout) from=63u to=66u
set ramp_late = "$&ramp_late"
set sweep_late = 0
foreach supply 0.7 1.3 1.6
  alter vvdd dc = $supply
  op
  let level = v(vout)
  echo "late at $supply V: vout = $&level"
  if level > $sweep_late
    set sweep_late = "$&level"
  end
end
alter vvdd dc = 0

let peak = $ramp_first
foreach figure $ramp_follow $ramp_late $sweep_first $sweep_follow $sweep_late
  if $figure > peak
    let peak = $figure
  end
end
echo "peak_v = $&peak"
.endc
.end
