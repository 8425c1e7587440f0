# seq timing at one corner

foreach key {SEQ_CORNER SEQ_RESULTS SEQ_OUT PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($key)] || $::env($key) eq {}} {
        puts "sta: $key is not set"
        exit 1
    }
}
set corner $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)
set out $::env(SEQ_OUT)
set here [file dirname [file normalize [info script]]]

# Corner views
# Wire resistance and capacitance move 11% from the flow's nominal rules, up at the slow
# corner and down at the fast one, as the sign-off tool's timing help gives for IHP.
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set rc_scales {slow 1.11 fast 0.89}
if {![dict exists $libraries $corner]} {
    puts "sta: unknown corner $corner"
    exit 1
}
set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner]
set rc_scale [dict get $rc_scales $corner]
set rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
file mkdir $out
set report_path [file join $out sta_$corner.txt]
file delete -force $report_path

# Load one corner and the routed design
puts "sta: $corner corner, [file tail $library]"
read_liberty $library
read_db [file join $results 6_final.odb]
read_sdc [file join $here seq constraint.sdc]
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
set spef [file join $out seq_$corner.spef]
write_spef $spef
read_spef $spef
puts "sta: parasitics scaled by $rc_scale in $spef"

# Check the constraints
if {![check_setup -verbose]} {
    puts "sta: check_setup found problems"
    exit 1
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
foreach {name value} [list setup $setup hold $hold] {
    if {abs($value) > 1e6} {
        puts "sta: no constrained $name path"
        exit 1
    }
}
puts [format "sta: %s setup slack %.4f ns, hold slack %.4f ns" $corner $setup $hold]

# Delay of one arc in both directions, empty where a pin has no arrival
proc arc_delays {from to} {
    set times {}
    foreach pin [list $from $to] {
        foreach property {arrival_max_rise arrival_min_rise} {
            set value [get_property $pin $property]
            if {![string is double -strict $value] || abs($value) > 1e9} {
                return {}
            }
            lappend times $value
        }
    }
    lassign $times from_late from_early to_late to_early
    return [list [expr {$to_late - $from_late}] [expr {$to_early - $from_early}]]
}

# Pick the slowest clock to output arc of a register
set register {}
set slowest -1
foreach cell [all_registers -cells] {
    set name [get_full_name $cell]
    set delays [arc_delays [get_pins $name/CLK] [get_pins $name/Q]]
    if {[llength $delays] == 2 && [lindex $delays 0] > $slowest} {
        set slowest [lindex $delays 0]
        set register $name
    }
}
if {$register eq {}} {
    puts "sta: no register found"
    exit 1
}

# List the wires from each driver to a register input
set wires {}
foreach cell [all_registers -cells] {
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
        foreach other [get_pins -of_objects [get_nets -of_objects $pin]] {
            if {[get_property $other direction] eq "output" && [llength [arc_delays $other $pin]] == 2} {
                lappend wires [list $other $pin]
            }
        }
    }
}
if {[llength $wires] == 0} {
    puts "sta: no driven register input found"
    exit 1
}

# Read the derate back from the delays
# Each arc is timed with the derate and again without it, so the figures show what the timer applied.
# Arrivals are read in ps, since a wire's delay is a few ps and properties keep six decimals.
set_cmd_units -time ps
set clock_pin [get_pins $register/CLK]
set output_pin [get_pins $register/Q]
set derated_cell [arc_delays $clock_pin $output_pin]
set derated_wires [lmap wire $wires {arc_delays {*}$wire}]
unset_timing_derate
set plain_cell [arc_delays $clock_pin $output_pin]
set plain_wires [lmap wire $wires {arc_delays {*}$wire}]

# Judge the net derate on the longest wire
set longest 0
for {set index 1} {$index < [llength $plain_wires]} {incr index} {
    if {[lindex $plain_wires $index 0] > [lindex $plain_wires $longest 0]} {
        set longest $index
    }
}
set derated_net [lindex $derated_wires $longest]
set plain_net [lindex $plain_wires $longest]
set wire [lindex $wires $longest]

set derates {}
foreach {kind derated plain} [list cell $derated_cell $plain_cell net $derated_net $plain_net] {
    lassign $derated late early
    lassign $plain plain_late plain_early
    if {$plain_late <= 0 || $plain_early <= 0} {
        puts "sta: the $kind arc has no delay to derate"
        exit 1
    }
    dict set derates derate_${kind}_late_pct [expr {100.0 * ($late / $plain_late - 1.0)}]
    dict set derates derate_${kind}_early_pct [expr {100.0 * (1.0 - $early / $plain_early)}]
}
puts [format "sta: derates read on %s (%.3f ps) and the wire to %s (%.3f ps)" \
    $register [lindex $plain_cell 0] [get_full_name [lindex $wire 1]] [lindex $plain_net 0]]

# Write the corner's figures
set handle [open $report_path w]
puts $handle "corner $corner"
puts $handle "library [file tail $library]"
puts $handle "rc_scale $rc_scale"
puts $handle [format "setup_slack_ns %.4f" $setup]
puts $handle [format "hold_slack_ns %.4f" $hold]
dict for {name value} $derates {
    puts $handle [format "%s %.3f" $name $value]
}
close $handle
puts "sta: wrote $report_path"
exit 0
