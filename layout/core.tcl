# ------------------------------------------------------------------------------
# core.tcl
# Coarse string, tap switches and tap buffers
# ------------------------------------------------------------------------------

#==============================================================================
# sizes (um)
#==============================================================================
# The kit's generator draws res_high_po only at its fixed widths and forces
# any other width to its own, so the unit is the 5.73 um device at the resistance
# of the former 4 um unit.
set string_units 32
set res_w        5.73
set res_l        27.76
set res_pitch    6.73
set res_y        24.9
set fet_l        0.15
set sw_n_w       1.0
set sw_p_w       1.0
set inv_n_w      0.42
set inv_p_w      0.84
set pair_dx      1.075
set row_n        0.0
set row_p        3.23
set track_w      0.6
set track_even   6.3
set track_odd    7.7
set pin_y        -5.0
set buffer_gap   4.0

set tapbuf_script layout/tapbuf.tcl
set gds_path      build/gds/crudac_core.gds
set device_count  0

#==============================================================================
# generator geometry (um from device centre)
#==============================================================================
# Offsets of the kit generator's metal1 for nf 1, one gate contact, guard ring
# on.  Re-read them from the generated cells if the kit changes.
set sd_dx        0.22
set head_in      [expr {$res_l / 2 - 0.025}]
set head_out     [expr {$res_l / 2 + 2.02}]
set head_x       2.845
set ns_sd_y      -0.155
set ns_gate      {0.505 0.735}
set ns_ring      1.215
set ni_sd_y      -0.155
set ni_gate      {0.215 0.445}
set ni_ring      0.925
set ps_sd_y      -0.18
set ps_gate      {0.525 0.755}
set ps_ring      1.24
set ps_well      1.42
set pi_sd_y      0.18
set pi_sd_top    0.60
set pi_gate      {-0.675 -0.445}
set pi_ring      1.16

#==============================================================================
# drawing helpers
#==============================================================================
proc on_grid {v} {
  return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
  box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
  paint $layer
}

proc via1 {x y} {
  rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect m2c    [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
  rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
  rect m3c    [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li to metal1 on a rail, with the metal1 end enclosure
proc mcon {x y} {
  rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
  rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc vline {layer x y1 y2 {w 0.14}} {
  rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {w 0.14}} {
  rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]
}

proc pin {name layer x y {size 0.3}} {
  set h [expr {$size / 2}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  label $name c $layer
  port make
}

# kit generator cell, drawn once in a scratch cell
proc device {gen args} {
  global device_count
  incr device_count
  load crudac_core_scratch
  box values 0 0 0 0
  magic::gencell sky130::$gen proto$device_count {*}$args
  select cell proto$device_count
  set name [lindex [lindex [lindex [what -list] 2] 0] 1]
  load crudac_core
  return $name
}

# instance placed by its origin
proc place {cell x y {orient ""}} {
  if {$orient eq ""} {
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
  } else {
    getcell $cell $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
  }
}

#==============================================================================
# device cells
#==============================================================================
load crudac_core
set res_cell [device sky130_fd_pr__res_high_po_5p73 w $res_w l $res_l nx 1 guard 0]
set ns_cell  [device sky130_fd_pr__nfet_01v8 w $sw_n_w  l $fet_l nf 1 guard 1 topc 1 botc 0 viagt 0 viagb 0]
set ni_cell  [device sky130_fd_pr__nfet_01v8 w $inv_n_w l $fet_l nf 1 guard 1 topc 1 botc 0 viagt 0 viagb 0]
set ps_cell  [device sky130_fd_pr__pfet_01v8 w $sw_p_w  l $fet_l nf 1 guard 1 topc 1 botc 0 viagt 0 viagb 0]
set pi_cell  [device sky130_fd_pr__pfet_01v8 w $inv_p_w l $fet_l nf 1 guard 1 topc 0 botc 1 viagt 0 viagb 0]

#==============================================================================
# coarse string
#==============================================================================
# Column 0 and column 33 are the dummies, shorted to vrefl and vrefh.  Unit k
# sits in column k and the string folds at every column, so even taps join at
# the bottom heads and odd taps at the top heads, each in the gap to the right
# of its column.
set last [expr {$string_units + 1}]
set head_bot [expr {$res_y - ($head_in + $head_out) / 2}]
set head_top [expr {$res_y + ($head_in + $head_out) / 2}]

for {set c 0} {$c <= $last} {incr c} {
  place $res_cell [expr {$c * $res_pitch}] $res_y
}

proc tap_x {j} {
  global res_pitch
  return [expr {($j + 0.5) * $res_pitch}]
}

proc tap_y {j} {
  global head_bot head_top
  return [expr {$j % 2 ? $head_top : $head_bot}]
}

for {set j 0} {$j <= $string_units} {incr j} {
  set x [tap_x $j]
  set y [tap_y $j]
  rect metal1 [expr {$x - $res_pitch / 2 + $head_x - 0.3}] [expr {$y - 0.8}] \
              [expr {$x + $res_pitch / 2 - $head_x + 0.3}] [expr {$y + 0.8}]
  via1 $x $y
}

# dummies
foreach {c net} [list 0 vrefl $last vrefh] {
  set x [expr {$c * $res_pitch}]
  via1 $x $head_bot
  via1 $x $head_top
  vline metal2 $x $head_bot $head_top 0.4
  box values [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$res_y - 0.2}]]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$res_y + 0.2}]]um
  label $net c metal2
  port make
}

#==============================================================================
# tap switches
#==============================================================================
# Tap switch in two rows: pfets above (switch left, inverter right), nfets
# below.  The inverters' sources reach their guard rings in li, and the rings
# reach the metal1 rails through contacts between the columns.
set ni_y [expr {$row_n - $ns_ring + $ni_ring}]
set pi_y [expr {$row_p + $ps_ring - $pi_ring}]
set sel_bar  [list [expr {$row_n + 1.40}] [expr {$row_n + 1.63}]]
set selb_bar [list [expr {$row_p + 0.82}] [expr {$row_p + 0.96}]]
set vss_rail [list [expr {$row_n - $ns_ring}] [expr {$row_n - $ns_ring + 0.17}]]
set vdd_rail [list [expr {$row_p + $ps_ring - 0.14}] [expr {$row_p + $ps_ring + 0.03}]]
set vdd_li   [list [expr {$row_p + $ps_ring - 0.17}] [expr {$row_p + $ps_ring}]]

proc bus_track {j} {
  global track_even track_odd
  if {$j % 2} {return $track_odd}
  return $track_even
}

proc tap_switch {j xc} {
  global ns_cell ni_cell ps_cell pi_cell pair_dx sd_dx row_n row_p ni_y pi_y
  global ns_sd_y ns_gate ni_sd_y ni_gate ps_sd_y ps_gate pi_sd_y pi_sd_top pi_gate
  global sel_bar selb_bar pin_y
  set xl [expr {$xc - $pair_dx}]
  set xr [expr {$xc + $pair_dx}]
  place $ns_cell $xl $row_n
  place $ni_cell $xr $ni_y
  place $ps_cell $xl $row_p
  place $pi_cell $xr $pi_y

  # sel to both nfet gates and the inverter pfet
  lassign $sel_bar b0 b1
  rect metal1 [expr {$xl - 0.145}] [expr {$row_n + [lindex $ns_gate 0]}] [expr {$xl + 0.145}] $b1
  rect metal1 [expr {$xr - 0.145}] [expr {$ni_y + [lindex $ni_gate 0]}] [expr {$xr + 0.145}] $b1
  rect metal1 [expr {$xr - 0.145}] $b0 [expr {$xr + 0.145}] [expr {$pi_y + [lindex $pi_gate 1]}]
  rect metal1 [expr {$xl - 0.145}] $b0 [expr {$xr + 0.145}] $b1
  set ym [expr {($b0 + $b1) / 2}]
  via1 $xc $ym
  vline metal2 $xc $pin_y $ym
  pin sel$j metal2 $xc [expr {$pin_y + 0.15}]

  # selb from the inverter drains to the switch pfet gate
  lassign $selb_bar b0 b1
  set xd [expr {$xr + $sd_dx}]
  rect metal1 [expr {$xl - 0.145}] [expr {$row_p + [lindex $ps_gate 0]}] [expr {$xl + 0.145}] $b1
  rect metal1 [expr {$xd - 0.115}] [expr {$pi_y + $pi_sd_top - 0.1}] [expr {$xd + 0.115}] $b1
  rect metal1 [expr {$xl - 0.145}] $b0 [expr {$xd + 0.115}] $b1
  via1 $xd [expr {$pi_y + $pi_sd_y}]
  via1 $xd [expr {$ni_y + $ni_sd_y}]
  vline metal2 $xd [expr {$ni_y + $ni_sd_y}] [expr {$pi_y + $pi_sd_y}]

  # inverter sources to their rings
  foreach y [list [expr {$pi_y + $pi_sd_y}] [expr {$ni_y + $ni_sd_y}]] {
    rect locali [expr {$xr - 0.875}] [expr {$y - 0.085}] [expr {$xr - 0.135}] [expr {$y + 0.085}]
  }

  # tap and bus on the switch pair
  set xt [expr {$xl - $sd_dx}]
  set xb [expr {$xl + $sd_dx}]
  via1 $xt [expr {$row_p + $ps_sd_y + 0.25}]
  via1 $xt [expr {$row_n + $ns_sd_y + 0.25}]
  via1 $xb [expr {$row_p + $ps_sd_y - 0.25}]
  via1 $xb [expr {$row_n + $ns_sd_y - 0.25}]
  set track [bus_track $j]
  vline metal2 $xb [expr {$row_n + $ns_sd_y - 0.25}] $track
  via2 $xb $track
  vline metal2 $xt [expr {$row_n + $ns_sd_y + 0.25}] [tap_y $j]
}

set col_dx [expr {$pair_dx + $sd_dx}]
for {set j 0} {$j <= $string_units} {incr j} {
  tap_switch $j [expr {[tap_x $j] + $col_dx}]
}

# rails, wells and ring contacts
set row_x0 [expr {[tap_x 0] + $col_dx - $pair_dx - 1.2}]
set row_x1 [expr {[tap_x $string_units] + $col_dx + $pair_dx + 1.2}]
rect nwell $row_x0 [expr {$row_p - $ps_well}] $row_x1 [expr {$row_p + $ps_well}]
rect locali $row_x0 [lindex $vdd_li 0] $row_x1 [lindex $vdd_li 1]
rect locali $row_x0 [lindex $vss_rail 0] $row_x1 [lindex $vss_rail 1]

for {set j -1} {$j <= $string_units} {incr j} {
  set x [expr {[tap_x $j] + $col_dx + $res_pitch / 2}]
  if {$j < 0} {set x [expr {$row_x0 + 0.3}]}
  if {$j == $string_units} {set x [expr {$row_x1 - 0.3}]}
  mcon $x [expr {([lindex $vdd_li 0] + [lindex $vdd_li 1]) / 2}]
  mcon $x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}]
}

#==============================================================================
# tap buffers
#==============================================================================
source $tapbuf_script
tapbuf_draw

# Pin and rail positions are read from the drawn cell, so the wiring follows it.
load crudac_tapbuf
select top cell
set buffer_box [box values]
set fixed [property FIXED_BBOX]
if {$fixed ne ""} {set buffer_box $fixed}
set buffer_pins [dict create]
foreach name {in out ib vdd vss} {
  findlabel $name
  set b [box values]
  dict set buffer_pins $name [lmap v $b {expr {$v * 0.005}}]
}
select clear
load crudac_core
box values 0 0 0 0
set buffer_width [expr {([lindex $buffer_box 2] - [lindex $buffer_box 0]) * 0.005}]

# E left of the string, O right of it and mirrored about the string's centre.
# The vss rails of both buffers line up with the switch row's.
set buffer_y [lindex $vss_rail 0]
set string_x0 [expr {-$res_w / 2}]
set string_x1 [expr {$last * $res_pitch + $res_w / 2}]
set e_x [expr {$string_x0 - $buffer_gap - $buffer_width}]
set o_x [expr {$string_x1 + $buffer_gap + $buffer_width}]
place crudac_tapbuf $e_x $buffer_y
place crudac_tapbuf $o_x $buffer_y h

# pin box in the core's frame: x0 y0 x1 y1
proc buffer_pin {side name} {
  global e_x o_x buffer_y buffer_pins
  lassign [dict get $buffer_pins $name] x0 y0 x1 y1
  if {$side eq "e"} {
    return [list [expr {$e_x + $x0}] [expr {$buffer_y + $y0}] [expr {$e_x + $x1}] [expr {$buffer_y + $y1}]]
  }
  return [list [expr {$o_x - $x1}] [expr {$buffer_y + $y0}] [expr {$o_x - $x0}] [expr {$buffer_y + $y1}]]
}

proc pin_centre {box} {
  lassign $box x0 y0 x1 y1
  return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Buffer inputs leave the bottom edge and turn up in metal3 in the gap
# between each buffer and the string, then join their bus.
set under_y [expr {$buffer_y - 2.5}]
set gap_e [expr {$string_x0 - $buffer_gap / 2 - 0.8}]
set gap_o [expr {$string_x1 + $buffer_gap / 2 + 0.8}]
set bus_x0 [expr {[tap_x 0] + $col_dx}]
set bus_x1 [expr {[tap_x $string_units] + $col_dx}]
foreach {side gx track} [list e $gap_e $track_even o $gap_o $track_odd] {
  lassign [pin_centre [buffer_pin $side in]] x y
  vline metal2 $x $under_y $y 0.36
  via2 $x $under_y
  hline metal3 $under_y $x $gx $track_w
  vline metal3 $gx $under_y $track $track_w
}
hline metal3 $track_even $gap_e $bus_x1 $track_w
hline metal3 $track_odd  $bus_x0 $gap_o $track_w
box values [on_grid [expr {$bus_x1 - 0.5}]]um [on_grid [expr {$track_even - 0.2}]]um [on_grid $bus_x1]um [on_grid [expr {$track_even + 0.2}]]um
label even c metal3
port make
box values [on_grid $bus_x0]um [on_grid [expr {$track_odd - 0.2}]]um [on_grid [expr {$bus_x0 + 0.5}]]um [on_grid [expr {$track_odd + 0.2}]]um
label odd c metal3
port make

# outputs and bias inputs, labelled on stubs below the bottom edge
foreach {side out ib} {e e ib_e o o ib_o} {
  foreach {name port} [list out $out ib $ib] {
    lassign [pin_centre [buffer_pin $side $name]] x y
    vline metal2 $x [expr {$buffer_y - 1.0}] $y 0.36
    pin $port metal2 $x [expr {$buffer_y - 0.8}] 0.36
  }
}

# supplies: the vss rails abut, vdd comes down the gap in metal2
set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2}]
set vss_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}]
foreach {side edge gx} [list e [expr {$e_x + $buffer_width}] [expr {$gap_e + 1.2}] \
                             o [expr {$o_x - $buffer_width}] [expr {$gap_o - 1.2}]] {
  lassign [buffer_pin $side vss] x0 y0 x1 y1
  rect metal1 [expr {min($edge, $row_x0)}] [lindex $vss_rail 0] [expr {max($edge, $row_x1)}] [lindex $vss_rail 1]
  lassign [buffer_pin $side vdd] x0 y0 x1 y1
  set ym [expr {($y0 + $y1) / 2}]
  rect metal1 [expr {min($edge, $gx)}] $y0 [expr {max($edge, $gx)}] $y1
  via1 $gx $ym
  vline metal2 $gx $vdd_y $ym 0.4
  via1 $gx $vdd_y
  hline metal1 $vdd_y $gx [expr {$side eq "e" ? $row_x0 : $row_x1}] 0.17
}
rect metal1 $row_x0 [lindex $vdd_rail 0] $row_x1 [lindex $vdd_rail 1]
box values [on_grid $row_x0]um [on_grid [lindex $vdd_rail 0]]um [on_grid [expr {$row_x0 + 0.5}]]um [on_grid [lindex $vdd_rail 1]]um
label vdd c metal1
port make
box values [on_grid $row_x0]um [on_grid [lindex $vss_rail 0]]um [on_grid [expr {$row_x0 + 0.5}]]um [on_grid [lindex $vss_rail 1]]um
label vss c metal1
port make

#==============================================================================
# write
#==============================================================================
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "crudac_core: %.2f x %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
