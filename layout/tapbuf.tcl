# ------------------------------------------------------------------------------
# tapbuf.tcl
# Tap buffer layout, cell crudac_tapbuf
# ------------------------------------------------------------------------------

# ==============================================================================
# Device sizes (finger width w, length l, fingers nf, all in um)
# ==============================================================================
namespace eval tapbuf {
    # input pair XP4, XP5, each device
    variable pair_w      10.0
    variable pair_l      0.2
    variable pair_nf     100

    # PMOS bias XP0..XP3 and output source XP8, one finger size
    variable bias_w      2.5
    variable bias_l      1.0
    variable xp0_nf      8
    variable xp1_nf      16
    variable xp2_nf      2
    variable xp3_nf      1
    variable xp8_nf      16

    # PMOS mirror XP6, XP7
    variable mirror_w    20.0
    variable mirror_l    4.0
    variable xp6_nf      4
    variable xp7_nf      4

    # NMOS sinks XN2, XN3 and their reference finger XN0
    variable sink_w      4.96
    variable sink_l      20.0
    variable xn2_nf      5
    variable xn3_nf      5
    variable xn0_nf      1

    # cascode reference XN1
    variable xn1_w       0.5
    variable xn1_l       12.0

    # cascodes XN4, XN5
    variable casc_w      5.0
    variable casc_l      1.0
    variable xn4_nf      2
    variable xn5_nf      2

    # output sink XN6
    variable xn6_w       6.0
    variable xn6_l       1.0
    variable xn6_nf      2

    # start-up of the sinks' gate XN7
    variable xn7_w       2.0
    variable xn7_l       2.0

    # compensation XR0, XC0
    variable res_w       1.0
    variable res_l       45.0
    variable cap_w       40.0
    variable cap_l       40.0
}

# ==============================================================================
# Floorplan
# ==============================================================================
namespace eval tapbuf {
    variable track       0.7
    variable rail        1.2
    variable margin      2.0

    # m3 columns in the channel right of the pair, in this order and pitch;
    # out keeps 1.2 um from other metal3 because it joins the capacitor's
    # bottom plate
    variable column_order {nb nc tail ib fa vss fb mb o1 in}
    variable column_pitch 0.9
    variable out_space   1.7
}

# ==============================================================================
# Drawing helpers
# ==============================================================================
namespace eval tapbuf {
    variable cells [dict create]
    variable tracks [dict create]
}

proc tapbuf::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc tapbuf::rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc tapbuf::square {x y size} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}

proc tapbuf::mcon {x y} {
    square $x $y 0.17
    sky130::mcon_draw
}

proc tapbuf::via1 {x y} {
    square $x $y 0.26
    sky130::via1_draw
}

proc tapbuf::via2 {x y} {
    square $x $y 0.28
    sky130::via2_draw
}

proc tapbuf::via3 {x y} {
    square $x $y 0.32
    sky130::via3_draw
}

# A device cell from the kit's generator, made once for each parameter set
proc tapbuf::device {type args} {
    variable cells
    set key [list $type {*}$args]
    if {![dict exists $cells $key]} {
        # the generator's cell names can collide for other sizes, and it then
        # redraws the earlier cell in place
        set name [magic::gencell_makecell sky130::$type {*}$args]
        if {$name in [dict values $cells]} {
            error "generator gave $name again for $key"
        }
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

# Outline of some layers of a device cell, in its own coordinates
proc tapbuf::outline {name {layers pdiff,ndiff}} {
    set top [cellname list self]
    load $name
    box values -200um -200um 200um 200um
    select area $layers
    units microns
    set bbox [select bbox]
    units internal
    select clear
    load $top
    return $bbox
}

# Places a device cell with its origin at x y, returns its diffusion outline
proc tapbuf::place {name x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    select clear
    lassign [outline $name] x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Places a MOS cell so that its diffusion starts at x0 y0, returns the outline
proc tapbuf::place_mos {name x0 y0} {
    lassign [outline $name] dx0 dy0
    return [place $name [expr {$x0 - $dx0}] [expr {$y0 - $dy0}]]
}

# Records a via of net on its m2 track at y
proc tapbuf::on_track {net y x} {
    variable tracks
    set key [list $net [grid $y]]
    dict lappend tracks $key $x
}

# Source or drain strip of m1 carried to a track or a rail
proc tapbuf::strap {net x yfrom yto} {
    set half 0.115
    if {$yto < $yfrom} {
        rect metal1 [expr {$x - $half}] $yto [expr {$x + $half}] $yfrom
    } else {
        rect metal1 [expr {$x - $half}] $yfrom [expr {$x + $half}] $yto
    }
    if {$net ni {"" vdd rail}} {
        via1 $x $yto
        on_track $net $yto $x
    }
}

# Gate bar on li over the poly contacts at height y, from x0 to x1, with an
# mcon at xm
proc tapbuf::gate_bar {x0 x1 y xm} {
    set x0 [expr {min($x0, $xm - 0.1)}]
    set x1 [expr {max($x1, $xm + 0.1)}]
    rect locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    mcon $xm $y
}

# Tap strip of kind n or p over a rectangle, with li and m1 over its contact
proc tapbuf::tap {kind x0 y0 x1 y1} {
    rect ${kind}sd $x0 $y0 $x1 $y1
    set cx0 [expr {$x0 + 0.12}]
    set cy0 [expr {$y0 + 0.12}]
    set cx1 [expr {$x1 - 0.12}]
    set cy1 [expr {$y1 - 0.12}]
    rect ${kind}sc $cx0 $cy0 $cx1 $cy1
    if {[expr {$x1 - $x0}] > [expr {$y1 - $y0}]} {
        rect locali [expr {$cx0 - 0.08}] $cy0 [expr {$cx1 + 0.08}] $cy1
    } else {
        rect locali $cx0 [expr {$cy0 - 0.08}] $cx1 [expr {$cy1 + 0.08}]
    }
    box values [grid $cx0]um [grid $cy0]um [grid $cx1]um [grid $cy1]um
    sky130::mcon_draw
}

# Strip centres of a MOS row whose diffusion starts at x0
proc tapbuf::strips {x0 l nf} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x0 + 0.145 + $i * $pitch}]
    }
    return $result
}

# Gate centres of a MOS row whose diffusion starts at x0
proc tapbuf::gates {x0 l nf} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend result [expr {$x0 + 0.29 + $l / 2.0 + $i * $pitch}]
    }
    return $result
}

# Drain nets of a shared-source row, strip by strip, from groups {net fingers}.
# Drain strip 2k serves fingers 2k-1 and 2k, which must belong to one net.
proc tapbuf::drains {groups} {
    set fingers {}
    foreach {net count} $groups {
        for {set i 0} {$i < $count} {incr i} {
            lappend fingers $net
        }
    }
    set nf [llength $fingers]
    set result {}
    for {set s 0} {$s <= $nf} {incr s 2} {
        set nets {}
        foreach f [list [expr {$s - 1}] $s] {
            if {$f >= 0 && $f < $nf} {
                lappend nets [lindex $fingers $f]
            }
        }
        if {[llength [lsort -unique $nets]] != 1} {
            error "drain strip $s is shared by $nets"
        }
        lappend result [lindex $nets 0]
    }
    return $result
}

# Two devices interleaved in one row of nf fingers, drain strips alternating
proc tapbuf::alternate {neta netb nf} {
    set result {}
    set net $neta
    for {set i 0} {$i <= $nf} {incr i 2} {
        lappend result $net
        set net [expr {$net eq $neta ? $netb : $neta}]
    }
    return $result
}

# Fingers of each net in a row, from its drain nets strip by strip
proc tapbuf::count {dnets nf} {
    set result [dict create]
    set s 0
    foreach net $dnets {
        foreach f [list [expr {$s - 1}] $s] {
            if {$f >= 0 && $f < $nf} {
                dict incr result $net
            }
        }
        incr s 2
    }
    return $result
}

# Routes a row's strips: sources to snet at ys, drain k to its net at the
# height given by the dict yd
proc tapbuf::route_row {xs ybottom ytop dnets snet ys yd} {
    set k 0
    set i 0
    foreach x $xs {
        if {$i % 2 == 0} {
            set net [lindex $dnets $k]
            incr k
            set y [dict get $yd $net]
        } else {
            set net $snet
            set y $ys
        }
        if {$y < $ybottom} {
            strap $net $x $ybottom $y
        } else {
            strap $net $x $ytop $y
        }
        incr i
    }
}

# ==============================================================================
# Cell
# ==============================================================================
# Draws crudac_tapbuf into the session and leaves it the edit cell
proc tapbuf_draw {} {
    namespace eval tapbuf {
        # the kit's via procs read the box in internal units
        set saved_units [units]
        units internal
        set tracks [dict create]
        if {[cellname list exists crudac_tapbuf] ni {0 ""}} {
            cellname delete crudac_tapbuf
        }

        # --------------------------------------------------------------------------
        # Device cells
        # --------------------------------------------------------------------------
        set half [expr {$pair_nf / 2}]
        set group_a [expr {$half / 2}]
        set group_b [expr {$half - $group_a}]
        # Pair fingers are contacted over their middle 30 % and get no m1 strips;
        # one mcon and via1 per strip reach its track. Full strips put about
        # 90 fF between tail and each fold node and cost 6 degrees of phase
        # margin in the follower. The uncontacted diffusion adds far less than
        # 1/gm in series.
        set pair_args [list w $pair_w l $pair_l guard 0 viagate 0]
        set pair_a [device sky130_fd_pr__pfet_01v8 {*}$pair_args nf $group_a \
            diffcov 30 viasrc 0 viadrn 0]
        set pair_b [device sky130_fd_pr__pfet_01v8 {*}$pair_args nf $group_b \
            diffcov 30 viasrc 0 viadrn 0]
        set pair_dummy [device sky130_fd_pr__pfet_01v8 {*}$pair_args nf 1]

        # one row for XP3 XP1 XP0 XP2 XP8, which share gate and source
        set bias_groups [list nc $xp3_nf tail $xp1_nf ib $xp0_nf nb $xp2_nf out $xp8_nf]
        set bias_nf [expr {$xp0_nf + $xp1_nf + $xp2_nf + $xp3_nf + $xp8_nf}]
        set bias [device sky130_fd_pr__pfet_01v8 w $bias_w l $bias_l nf $bias_nf \
            guard 0 botc 0 viagate 0]
        set mirror_nf [expr {$xp6_nf + $xp7_nf}]
        set mirror [device sky130_fd_pr__pfet_01v8 w $mirror_w l $mirror_l nf $mirror_nf \
            guard 0 botc 0 viagate 0]
        set mirror_dummy [device sky130_fd_pr__pfet_01v8 w $mirror_w l $mirror_l nf 1 \
            guard 0 botc 0 viagate 0]

        set sink_low [device sky130_fd_pr__nfet_01v8 w $sink_w l $sink_l nf $xn2_nf \
            guard 0 botc 0 viagate 0]
        set sink_high [device sky130_fd_pr__nfet_01v8 w $sink_w l $sink_l nf $xn3_nf \
            guard 0 topc 0 viagate 0]
        set xn0 [device sky130_fd_pr__nfet_01v8 w $sink_w l $sink_l nf $xn0_nf \
            guard 0 botc 0 viagate 0]
        set xn1 [device sky130_fd_pr__nfet_01v8 w $xn1_w l $xn1_l nf 1 \
            guard 0 botc 0 viagate 0]
        set casc_nf [expr {$xn4_nf / 2}]
        set casc_half [device sky130_fd_pr__nfet_01v8 w $casc_w l $casc_l nf $casc_nf \
            guard 0 botc 0 viagate 0]
        set casc_mid [device sky130_fd_pr__nfet_01v8 w $casc_w l $casc_l nf $xn5_nf \
            guard 0 botc 0 viagate 0]
        set xn6 [device sky130_fd_pr__nfet_01v8 w $xn6_w l $xn6_l nf $xn6_nf \
            guard 0 botc 0 viagate 0]

        # the 1p41 generator draws any width when its check is bypassed, and
        # Magic extracts such a body as the generic res_high_po
        set res [device sky130_fd_pr__res_high_po_1p41 w $res_w l $res_l \
            viagl 100 viagr 100]
        set cap [device sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
        set xn7 [device sky130_fd_pr__nfet_01v8 w $xn7_w l $xn7_l nf 1 \
            guard 0 botc 0 viagate 0]

        # interleaved rows must give each device its own finger count
        set sinks [dict merge [dict create fa 0 fb 0] \
            [count [alternate fa fb $xn2_nf] $xn2_nf]]
        dict for {net n} [count [alternate fb fa $xn3_nf] $xn3_nf] {
            dict incr sinks $net $n
        }
        set mirrors [count [alternate o1 mb $mirror_nf] $mirror_nf]
        if {[dict get $sinks fa] != $xn2_nf || [dict get $sinks fb] != $xn3_nf
                || [dict get $mirrors o1] != $xp6_nf || [dict get $mirrors mb] != $xp7_nf} {
            error "sinks $sinks or mirror $mirrors do not interleave as sized"
        }

        load crudac_tapbuf
        box values 0 0 0 0

        # --------------------------------------------------------------------------
        # Sinks XN2 XN3, two rows with their drains alternating, mirrored
        # --------------------------------------------------------------------------
        # each row holds fingers of both sinks, which LVS merges by drain
        set y [expr {$rail + 0.3}]
        set low_tracks [dict create fb $y fa [expr {$y + $track}]]
        set y [expr {$y + 2 * $track}]
        lassign [place_mos $sink_low $margin $y] x0 y0 x1 y1
        route_row [strips $x0 $sink_l $xn2_nf] $y0 $y1 [alternate fa fb $xn2_nf] \
            rail [expr {$rail / 2.0}] $low_tracks
        set low_gate [expr {$y1 + 0.275}]
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $x0 $sink_l 1] 0] $stub $low_gate $stub

        set nb_track [expr {$low_gate + 0.785}]
        set high_gate [expr {$nb_track + 0.525}]
        lassign [place_mos $sink_high $margin [expr {$high_gate + 0.275}]] x0 y0 x1 y1
        # vss runs between the fa and fb tracks to keep the two apart
        set y [expr {$y1 + 0.66}]
        set high_tracks [dict create fb $y fa [expr {$y + 2 * $track}]]
        route_row [strips $x0 $sink_l $xn3_nf] $y0 $y1 [alternate fb fa $xn3_nf] \
            vss [expr {$y + $track}] $high_tracks
        gate_bar [lindex [gates $x0 $sink_l 1] 0] $stub $high_gate $stub
        rect metal1 [expr {$stub - 0.115}] $low_gate [expr {$stub + 0.115}] $high_gate
        via1 $stub $nb_track
        on_track nb $nb_track $stub

        # --------------------------------------------------------------------------
        # XN0, XN1, cascodes XN4 XN5 XN4 and output sink XN6 in one row
        # --------------------------------------------------------------------------
        # sources go down to their own tracks, drains and gates up
        set y [expr {$y + 3 * $track}]
        set fa_low $y
        set vss_low [expr {$y + $track}]
        set fb_low [expr {$y + 2 * $track}]
        set row_y [expr {$y + 3 * $track}]
        set row_top [expr {$row_y + max($sink_w, $xn1_w, $casc_w, $xn6_w)}]
        set y [expr {$row_top + 0.9}]
        set up_tracks [dict create]
        foreach net {o1 mb nb nc out tail} {
            dict set up_tracks $net $y
            set y [expr {$y + $track}]
        }
        set tracks_top [expr {$y - $track}]

        lassign [place_mos $xn0 [expr {$margin + 4.0}] $row_y] x0 y0 x1 y1
        route_row [strips $x0 $sink_l $xn0_nf] $y0 $y1 [drains [list nb $xn0_nf]] \
            vss $vss_low $up_tracks
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $x0 $sink_l 1] 0] $stub [expr {$y1 + 0.275}] $stub
        strap nb $stub [expr {$y1 + 0.275}] [dict get $up_tracks nb]

        lassign [place_mos $xn1 [expr {$x1 + 1.5}] $row_y] x0 y0 x1 y1
        route_row [strips $x0 $xn1_l 1] $y0 $y1 [list nc] vss $vss_low $up_tracks
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $x0 $xn1_l 1] 0] $stub [expr {$y1 + 0.275}] $stub
        strap nc $stub [expr {$y1 + 0.275}] [dict get $up_tracks nc]

        # XN4 is split in two around XN5, which LVS merges back
        lassign [place_mos $casc_half [expr {$x1 + 1.5}] $row_y] casc_x0 y0 x1 y1
        route_row [strips $casc_x0 $casc_l $casc_nf] $y0 $y1 [drains [list o1 $casc_nf]] \
            fa $fa_low $up_tracks
        lassign [place_mos $casc_mid [expr {$x1 + 1.0}] $row_y] x0 y0 x1 y1
        route_row [strips $x0 $casc_l $xn5_nf] $y0 $y1 [drains [list mb $xn5_nf]] \
            fb $fb_low $up_tracks
        lassign [place_mos $casc_half [expr {$x1 + 1.0}] $row_y] x0 y0 x1 y1
        route_row [strips $x0 $casc_l $casc_nf] $y0 $y1 [drains [list o1 $casc_nf]] \
            fa $fa_low $up_tracks
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $casc_x0 $casc_l 1] 0] $stub [expr {$y1 + 0.275}] $stub
        strap nc $stub [expr {$y1 + 0.275}] [dict get $up_tracks nc]

        lassign [place_mos $xn6 [expr {$x1 + 1.5}] $row_y] x0 y0 x1 y1
        route_row [strips $x0 $xn6_l $xn6_nf] $y0 $y1 [drains [list out $xn6_nf]] \
            vss $vss_low $up_tracks
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $x0 $xn6_l $xn6_nf] 0] $stub [expr {$y1 + 0.275}] $stub
        strap o1 $stub [expr {$y1 + 0.275}] [dict get $up_tracks o1]

        # start-up XN7: tail to nb, gate on fa
        lassign [place_mos $xn7 [expr {$x1 + 1.5}] $row_y] x0 y0 x1 y1
        route_row [strips $x0 $xn7_l 1] $y0 $y1 [list tail] nb [dict get $up_tracks nb] $up_tracks
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $x0 $xn7_l 1] 0] $stub [expr {$y1 + 0.275}] $stub
        strap fa $stub [expr {$y1 + 0.275}] $fa_low

        # --------------------------------------------------------------------------
        # Zero resistor XR0 across the cell, o1 end left, rz end right
        # --------------------------------------------------------------------------
        set res_end [expr {($res_l - 0.16) / 2.0 + 1.985}]
        set res_half [expr {$res_end + 0.74}]
        set res_x [expr {$margin + $res_half}]
        set res_y [expr {$tracks_top + 2.2}]
        box values [grid $res_x]um [grid $res_y]um [grid $res_x]um [grid $res_y]um
        getcell $res 90 child 0 0 parent [grid $res_x]um [grid $res_y]um
        select clear
        set o1_end [expr {$res_x - $res_end}]
        set rz_end [expr {$res_x + $res_end}]
        set o1_track [dict get $up_tracks o1]
        via1 $o1_end $res_y
        rect metal2 [expr {$o1_end - 0.18}] $o1_track [expr {$o1_end + 0.18}] $res_y
        on_track o1 $o1_track $o1_end
        via1 $rz_end $res_y
        via2 $rz_end $res_y
        via3 $rz_end $res_y
        rect metal3 [expr {$rz_end - 0.3}] [expr {$res_y - 0.3}] \
            [expr {$rz_end + 0.3}] [expr {$res_y + 0.3}]
        set ring_y [expr {$res_y - 1.065}]

        # --------------------------------------------------------------------------
        # Input pair XP4 (A) and XP5 (B), two rows mirrored, dummy at each end
        # --------------------------------------------------------------------------
        # Each device is split into four groups of the same finger, two in each
        # row (ABBA, then mirrored), which LVS merges back. A well tap (T) sits in the middle of each
        # row, because the kit's latch-up rule wants one within 15 um.
        set pad 0.32
        set out_first [expr {$res_y + 2.0}]
        set first_row [expr {$out_first + 0.8 + $pad}]
        set pair_rows [list $first_row [expr {$first_row + $pair_w + 2 * $pad + 1.6}]]
        set row_order [list \
            [list D 1 A $group_a B $group_b T 0 B $group_a A $group_b D 1] \
            [list D 1 A $group_b B $group_a T 0 B $group_b A $group_a D 1]]
        set pair_x0 [expr {$margin + 1.0}]
        set gap 0.5
        set pair_right 0
        set out_stubs [dict create]
        foreach y0 $pair_rows order $row_order {
            set y1 [expr {$y0 + $pair_w}]
            set tail_y [expr {$y0 + 0.5 * $pair_w}]
            set fa_y [expr {$y0 + 0.4 * $pair_w}]
            set fb_y [expr {$y0 + 0.6 * $pair_w}]
            set bar_low [expr {$y0 - $pad}]
            set bar_high [expr {$y1 + $pad}]
            set x $pair_x0
            set index 0
            foreach {kind nf} $order {
                if {$kind eq "T"} {
                    tap n [expr {$x + 0.1}] $y0 [expr {$x + 0.51}] $y1
                    via1 [expr {$x + 0.305}] $tail_y
                    on_track tail $tail_y [expr {$x + 0.305}]
                    set x [expr {$x + 1.11}]
                    continue
                }
                set name [expr {$kind eq "D" ? $pair_dummy : ($nf == $group_a ? $pair_a : $pair_b)}]
                lassign [place_mos $name $x $y0] dx0 dy0 dx1 dy1
                set xs [strips $dx0 $pair_l $nf]
                set gs [gates $dx0 $pair_l $nf]
                set i 0
                foreach sx $xs {
                    if {$kind eq "D" || $i % 2} {
                        set net tail
                        set ty $tail_y
                    } elseif {$kind eq "A"} {
                        set net fa
                        set ty $fa_y
                    } else {
                        set net fb
                        set ty $fb_y
                    }
                    if {$kind ne "D"} {
                        mcon $sx $ty
                    }
                    via1 $sx $ty
                    on_track $net $ty $sx
                    incr i
                }
                if {$kind eq "D"} {
                    # dummy gate, source and drain tied to the well tap beside it
                    rect metal1 [expr {[lindex $xs 0] - 0.18}] [expr {$tail_y - 0.13}] \
                        [expr {[lindex $xs end] + 0.18}] [expr {$tail_y + 0.13}]
                    set gx [lindex $gs 0]
                    if {$index == 0} {
                        set lx0 [expr {$pair_x0 - 1.0}]
                        set lx1 $gx
                    } else {
                        set lx0 $gx
                        set lx1 [expr {$dx1 + 1.0}]
                    }
                    foreach by [list $bar_low $bar_high] {
                        rect locali $lx0 [expr {$by - 0.085}] $lx1 [expr {$by + 0.085}]
                    }
                } else {
                    # fingers 0, 2, ... have their contact below, 1, 3, ... above
                    foreach by [list $bar_low $bar_high] first {0 1} {
                        set pads {}
                        for {set j $first} {$j < $nf} {incr j 2} {
                            lappend pads [lindex $gs $j]
                        }
                        set px0 [lindex $pads 0]
                        set px1 [lindex $pads end]
                        rect locali [expr {$px0 - 0.165}] [expr {$by - 0.085}] \
                            [expr {$px1 + 0.165}] [expr {$by + 0.085}]
                        foreach px $pads {
                            mcon $px $by
                        }
                        rect metal1 [expr {$px0 - 0.145}] [expr {$by - 0.115}] \
                            [expr {$px1 + 0.145}] [expr {$by + 0.115}]
                        if {$kind eq "A"} {
                            foreach px [list $px0 $px1] {
                                via1 $px $by
                                on_track in $by $px
                            }
                        } else {
                            set oy [expr {$by == $bar_low ? $by - 0.8 : $by + 0.8}]
                            foreach px [list $px0 $px1] {
                                strap out $px $by $oy
                                dict lappend out_stubs [grid $oy] $px
                            }
                        }
                    }
                }
                set x [expr {$dx1 + $gap}]
                incr index
            }
            set pair_right [expr {$x - $gap}]
        }
        set out_last [expr {[lindex $pair_rows 1] + $pair_w + $pad + 0.8}]

        # out stubs of both rows meet on m1 lines under the out tracks
        dict for {oy xs} $out_stubs {
            rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$oy - 0.13}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$oy + 0.13}]
        }

        # well taps at the ends, on tail
        set well_y0 [expr {[lindex $pair_rows 0] - 0.9}]
        set well_y1 [expr {[lindex $pair_rows 1] + $pair_w + 0.9}]
        foreach tx [list [expr {$pair_x0 - 1.2}] [expr {$pair_right + 0.79}]] {
            tap n $tx [expr {$well_y0 + 0.3}] [expr {$tx + 0.41}] [expr {$well_y1 - 0.3}]
            foreach y0 $pair_rows {
                set ty [expr {$y0 + 0.5 * $pair_w}]
                via1 [expr {$tx + 0.205}] $ty
                on_track tail $ty [expr {$tx + 0.205}]
            }
        }
        rect nwell [expr {$pair_x0 - 1.6}] $well_y0 [expr {$pair_right + 1.6}] $well_y1

        # --------------------------------------------------------------------------
        # Columns
        # --------------------------------------------------------------------------
        set column [dict create]
        set x [grid [expr {$pair_right + 2.17}]]
        foreach net $column_order {
            dict set column $net $x
            set x [expr {$x + $column_pitch}]
        }
        set out_x [expr {$x - $column_pitch + $out_space}]
        dict set column out $out_x

        # --------------------------------------------------------------------------
        # Capacitor XC0, bottom plate on out, top plate on rz
        # --------------------------------------------------------------------------
        lassign [outline $cap metal3] mx0 my0 mx1 my1
        lassign [outline $cap mimcap] tx0 ty0 tx1 ty1
        set cap_x [expr {$out_x + 10.0 - $mx0}]
        set cap_y [expr {max(($out_first + $out_last) / 2.0, $res_y + 1.6 - $my0)}]
        box values [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
        getcell $cap child 0 0 parent [grid $cap_x]um [grid $cap_y]um
        select clear
        rect metal3 [expr {$out_x - 0.2}] [expr {$cap_y - 0.3}] \
            [expr {$cap_x + $mx0 + 0.3}] [expr {$cap_y + 0.3}]

        # rz climbs on m4 beside the plate, then turns under the top plate
        set turn [expr {$cap_y + $my0 - 0.6}]
        set plate_x [expr {$cap_x + ($tx0 + $tx1) / 2.0}]
        rect metal4 [expr {$rz_end - 0.2}] [expr {$res_y - 0.16}] [expr {$rz_end + 0.2}] [expr {$turn + 0.2}]
        rect metal4 [expr {min($rz_end, $plate_x) - 0.2}] [expr {$turn - 0.2}] \
            [expr {max($rz_end, $plate_x) + 0.2}] [expr {$turn + 0.2}]
        rect metal4 [expr {$plate_x - 0.2}] [expr {$turn - 0.2}] [expr {$plate_x + 0.2}] \
            [expr {$cap_y + $ty0 + 1.0}]

        # --------------------------------------------------------------------------
        # PMOS bias row and mirror XP6 XP7, sources up to the vdd rail
        # --------------------------------------------------------------------------
        set y [expr {$out_last + 1.02}]
        set down_tracks [dict create]
        foreach net {mb o1 out nc nb tail ib} {
            dict set down_tracks $net $y
            set y [expr {$y + $track}]
        }
        # a second well tap under the row keeps the tall mirror fingers within
        # the latch-up distance
        set under_tap [expr {$y + 0.1}]
        set pmos_y [expr {$under_tap + 0.41 + 0.5}]
        set height [expr {max($pmos_y + max($bias_w, $mirror_w) + 0.7 + $rail, $cap_y + $my1 + 1.0)}]
        set height [expr {ceil($height * 10.0 - 1e-6) / 10.0}]
        set top [expr {$height - $rail}]

        # tops aligned, so the short bias fingers stay near the well tap
        set bias_y [expr {$pmos_y + max($bias_w, $mirror_w) - $bias_w}]
        lassign [place_mos $bias $margin $bias_y] x0 y0 x1 y1
        route_row [strips $x0 $bias_l $bias_nf] $y0 $y1 [drains $bias_groups] \
            vdd $top $down_tracks
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $x0 $bias_l 1] 0] $stub [expr {$y1 + 0.32}] $stub
        strap ib $stub [expr {$y1 + 0.32}] [dict get $down_tracks ib]

        # mirror between two dummy fingers, every terminal of a dummy on vdd
        lassign [place_mos $mirror_dummy [expr {$x1 + 1.74}] $pmos_y] x0 y0 x1 y1
        foreach x [strips $x0 $mirror_l 1] {
            strap vdd $x $y1 $top
        }
        set stub [expr {$x0 - 0.6}]
        gate_bar $stub [lindex [gates $x0 $mirror_l 1] 0] [expr {$y1 + 0.32}] $stub
        strap vdd $stub [expr {$y1 + 0.32}] $top

        lassign [place_mos $mirror [expr {$x1 + 1.5}] $pmos_y] x0 y0 x1 y1
        route_row [strips $x0 $mirror_l $mirror_nf] $y0 $y1 [alternate o1 mb $mirror_nf] \
            vdd $top $down_tracks
        set stub [expr {$x0 - 0.6}]
        gate_bar $stub [lindex [gates $x0 $mirror_l $mirror_nf] end] [expr {$y1 + 0.32}] $stub
        strap mb $stub [expr {$y1 + 0.32}] [dict get $down_tracks mb]

        lassign [place_mos $mirror_dummy [expr {$x1 + 1.5}] $pmos_y] x0 y0 x1 y1
        foreach x [strips $x0 $mirror_l 1] {
            strap vdd $x $y1 $top
        }
        set stub [expr {$x1 + 0.6}]
        gate_bar [lindex [gates $x0 $mirror_l 1] 0] $stub [expr {$y1 + 0.32}] $stub
        strap vdd $stub [expr {$y1 + 0.32}] $top
        set pmos_right [expr {$stub + 0.2}]

        # --------------------------------------------------------------------------
        # Outline, rails and taps
        # --------------------------------------------------------------------------
        set cell_w [expr {max($res_x + $res_half, $cap_x + $mx1, $pmos_right) + 1.0}]
        set cell_w [expr {ceil($cell_w * 10.0 - 1e-6) / 10.0}]

        rect metal1 0 0 $cell_w $rail
        tap p 0.3 0.4 [expr {$cell_w - 0.3}] 0.81
        rect metal1 0 $top $cell_w $height
        tap n 1.3 [expr {$top + 0.15}] [expr {$pmos_right + 0.7}] [expr {$top + 0.56}]
        rect nwell 1.0 [expr {$under_tap - 0.3}] [expr {$pmos_right + 1.0}] [expr {$height - 0.2}]
        # li only, since the drain straps cross it on m1; the well joins it to vdd
        rect nsd 1.3 $under_tap [expr {$pmos_right + 0.7}] [expr {$under_tap + 0.41}]
        rect nsc 1.42 [expr {$under_tap + 0.12}] [expr {$pmos_right + 0.58}] [expr {$under_tap + 0.29}]
        rect locali 1.34 [expr {$under_tap + 0.12}] [expr {$pmos_right + 0.66}] [expr {$under_tap + 0.29}]

        # --------------------------------------------------------------------------
        # m2 tracks and m3 columns
        # --------------------------------------------------------------------------
        set reach [dict create]
        dict for {key xs} $tracks {
            lassign $key net y
            set cx [dict get $column $net]
            set lo [tcl::mathfunc::min $cx {*}$xs]
            set hi [tcl::mathfunc::max $cx {*}$xs]
            rect metal2 [expr {$lo - 0.18}] [expr {$y - 0.18}] [expr {$hi + 0.18}] [expr {$y + 0.18}]
            via2 $cx $y
            dict lappend reach $net $y
        }

        # vss from the rail and from the resistor's guard ring
        set cx [dict get $column vss]
        foreach y [list [expr {$rail / 2.0}] $ring_y] {
            via1 $cx $y
            via2 $cx $y
            dict lappend reach vss $y
        }

        foreach net {in out ib} {
            set cx [dict get $column $net]
            via2 $cx [expr {$rail / 2.0}]
            rect metal2 [expr {$cx - 0.18}] 0 [expr {$cx + 0.18}] [expr {$rail / 2.0 + 0.15}]
            dict lappend reach $net [expr {$rail / 2.0}]
        }

        dict for {net ys} $reach {
            set cx [dict get $column $net]
            set lo [tcl::mathfunc::min {*}$ys]
            set hi [tcl::mathfunc::max {*}$ys]
            rect metal3 [expr {$cx - 0.2}] [expr {$lo - 0.2}] [expr {$cx + 0.2}] [expr {$hi + 0.2}]
        }

        # --------------------------------------------------------------------------
        # Ports
        # --------------------------------------------------------------------------
        set index 1
        foreach net {in out ib} {
            set cx [dict get $column $net]
            box values [grid [expr {$cx - 0.18}]]um 0um [grid [expr {$cx + 0.18}]]um 0.36um
            label $net c metal2
            port make $index
            incr index
        }
        box values 0um [grid $top]um [grid $cell_w]um [grid $height]um
        label vdd c metal1
        port make 4
        box values 0um 0um [grid $cell_w]um [grid $rail]um
        label vss c metal1
        port make 5

        property FIXED_BBOX "0 0 [expr {round($cell_w / 0.005)}] [expr {round($height / 0.005)}]"
        box values 0um 0um [grid $cell_w]um [grid $height]um
        units {*}$saved_units
    }
    return crudac_tapbuf
}

# ==============================================================================
# Stand-alone run
# ==============================================================================
# Only a run of this file itself writes the GDS, so that a script that sources
# it can draw the cell without writing.
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {
    tapbuf_draw
    file mkdir build/gds
    gds write build/gds/crudac_tapbuf.gds
    quit -noprompt
}
