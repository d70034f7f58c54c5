# ------------------------------------------------------------------------------
# signoff_sta.tcl
# Routed timing and power of crudac_logic at one corner
# ------------------------------------------------------------------------------
set corner      $::env(STA_CORNER)
set library_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules_dir   $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# Liberty and extraction rules of each corner
array set liberty {
    slow     ss_100C_1v60
    fast     ff_n40C_1v95
    typical  tt_025C_1v80
}
array set rules {
    slow     max
    fast     min
    typical  nom
}
if {![info exists liberty($corner)]} {
    error "unknown corner $corner"
}

# Design
read_liberty $library_dir/sky130_fd_sc_hd__$liberty($corner).lib
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)

# Report text of a command, which must not fail
proc capture {command} {
    sta::redirect_string_begin
    set code [catch {uplevel 1 $command} message]
    set text [sta::redirect_string_end]
    if {$code} {
        error $message
    }
    return $text
}

# Parasitics
# The kit's calibre-derived rules are used at every corner, because the
# spef_extractor sets give about half the capacitance. Extraction alone does
# not annotate the timer, so the result goes through a SPEF file.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rules($corner).calibre
write_spef $::env(STA_SPEF)
read_spef  $::env(STA_SPEF)

# Unconnected outputs (clock tree dummy loads, spare adder outputs) are the
# only drivers allowed without parasitics.
set unannotated [capture {report_parasitic_annotation -report_unannotated}]
foreach line [split $unannotated "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        error "no parasitics on the loaded net of $name"
    }
}

# Clocks and derates
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Constraint coverage
set problems [capture {check_setup -verbose}]
if {[string trim $problems] ne ""} {
    puts $problems
    error "check_setup reports unconstrained or unclocked logic"
}

proc worst_slack {kind} {
    set text [capture [list report_worst_slack -$kind -digits 4]]
    if {![regexp {worst slack \w+ (-?[0-9.]+)\s*$} $text -> slack]} {
        error "no worst $kind slack in: $text"
    }
    return $slack
}

# Host's use
# One code update a microsecond at most (code_load and update high one cycle
# in 50), knots written and read only at start-up, pd static. Activity is in
# transitions a clock cycle, duty the fraction of time high. Every code bit
# is taken to change on each load, the worst case of a code that moves only
# with its load.
#                      port       activity  duty
set host_activities {
                       rst_n      0         1
                       code_load  0.04      0.02
                       update     0.04      0.02
                       code       0.02      0.5
                       knot_we    0         0
                       knot_re    0         0
                       knot_addr  0         0.5
                       knot_data  0         0.5
                       pd         0         0
}

proc set_host_activities {activities} {
    set covered {}
    foreach {name activity duty} $activities {
        set ports [get_ports -quiet $name]
        if {[llength $ports] == 0} {
            error "no input port $name for its activity"
        }
        set_power_activity -input_ports $ports -activity $activity -duty $duty
        foreach port $ports {
            lappend covered [get_full_name $port]
        }
    }
    foreach port [all_inputs -no_clocks] {
        if {[get_full_name $port] ni $covered} {
            error "input port [get_full_name $port] has no activity of the host's use"
        }
    }
}

# Worst slack at the enables of the clock gates, which must be timed
proc gate_slack {kind} {
    set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
    if {[llength $gates] == 0} {
        error "no clock gate in the design"
    }
    set worst ""
    foreach pin [get_pins -of_objects $gates -filter "lib_pin_name == GATE"] {
        set slack [get_property $pin slack_$kind]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "clock gate enable [get_full_name $pin] is not timed ($kind slack $slack)"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return [format %.4f $worst]
}

# Results
set result [open $::env(STA_RESULT) w]
puts $result "period_ns [get_property [get_clocks clk] period]"
if {$corner eq "typical"} {
    set_host_activities $host_activities
    foreach {name activity duty} $host_activities {
        puts $result "activity $name $activity $duty"
    }
    report_power
    set text [capture {report_power -digits 6}]
    foreach {group key} {
        Sequential    power_sequential_uw
        Combinational power_combinational_uw
        Clock         power_clock_uw
        Total         power_uw
    } {
        if {![regexp -line "^$group\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $text -> watts]} {
            error "no $group line in the power report"
        }
        puts $result "$key [format %.1f [expr {$watts * 1e6}]]"
    }
} else {
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    puts $result "setup_ns [worst_slack max]"
    puts $result "hold_ns [worst_slack min]"
    puts $result "gate_setup_ns [gate_slack max]"
    puts $result "gate_hold_ns [gate_slack min]"
}
close $result
