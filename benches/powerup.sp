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

* logic first
alter @efirst[gain] = 1
tran 0.1u 16u 0 0.25u
meas tran ramp_first max v(vout)
dc vvdd 0 1.9 0.1
meas dc sweep_first max v(vout)

* logic with the supply
alter @efirst[gain] = 0
alter @efollow[gain] = 1
tran 0.1u 16u 0 0.25u
meas tran ramp_follow max v(vout)
dc vvdd 0 1.9 0.1
meas dc sweep_follow max v(vout)

* logic unpowered, every input low
alter @efollow[gain] = 0
alter @elate[gain] = 1
tran 0.1u 66u 0 0.25u
meas tran ramp_late max v(vout)
meas tran final_late avg v(vout) from=63u to=66u
dc vvdd 0 1.9 0.1
meas dc sweep_late max v(vout)

let peak = ramp_first
foreach figure ramp_follow ramp_late sweep_first sweep_follow sweep_late
  if $&$figure > peak
    let peak = $&$figure
  end
end
echo "peak_v = $&peak"
.endc
.end
