# Flow bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval flowbench {
    variable root $::root
    variable period 50
    variable corners {slow fast}
    variable timing_names {
        setup_slack_ns hold_slack_ns
        derate_cell_late_pct derate_cell_early_pct derate_net_late_pct derate_net_early_pct
    }
}

proc flowbench::say {message} {
    puts "flow: $message"
    flush stdout
}

proc flowbench::slurp {path what} {
    if {![file readable $path]} {
        error "the $what $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Count the detailed router's markers
# The log's last count and the markers in the report must agree.
proc flowbench::route_violations {log report} {
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $log]} {
        error "the route log does not say that detailed routing completed"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $log]
    if {[llength $counts] == 0} {
        error "the route log gives no count of violations"
    }
    set logged [scan [lindex $counts end] %d]
    set markers [llength [regexp -all -inline -line {^violation type:} $report]]
    if {$logged != $markers} {
        error "the route log counts $logged violations but the report holds $markers markers"
    }
    return $markers
}

# Read the antenna check after routing
proc flowbench::antenna_violations {log} {
    set end [string first {[INFO DRT-0198] Complete detail routing.} $log]
    if {$end < 0} {
        error "the route log does not say that detailed routing completed"
    }
    set after [string range $log $end end]
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $after]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$} $after]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "the route log has no antenna check after routing"
    }
    set net_count [scan [lindex $nets end] %d]
    set pin_count [scan [lindex $pins end] %d]
    if {($net_count == 0) != ($pin_count == 0)} {
        error "the antenna check finds $net_count nets but $pin_count pins in violation"
    }
    return $net_count
}

# Read one corner's timing report
# Each line holds a name and a value, for example "setup_slack_ns 38.8253".
proc flowbench::corner_report {text corner} {
    variable timing_names
    set known [concat {corner library rc_scale} $timing_names]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\w+) (\S+)$} $line - name value]} {
            error "line $number of the $corner report is garbled: $line"
        }
        if {$name ni $known} {
            error "line $number of the $corner report names an unknown figure $name"
        }
        if {[dict exists $values $name]} {
            error "line $number of the $corner report repeats $name"
        }
        if {$name ni {corner library} && ![string is double -strict $value]} {
            error "line $number of the $corner report gives $name the value $value, not a number"
        }
        dict set values $name $value
    }
    foreach name $known {
        if {![dict exists $values $name]} {
            error "the $corner report gives no $name"
        }
    }
    if {[dict get $values corner] ne $corner} {
        error "the $corner report is of corner [dict get $values corner]"
    }
    return $values
}

# Take the least derate of all corners
# A wire's measured derate lies within about 0.01 of the set percentage, so it is rounded to 0.1.
proc flowbench::least_derate {timing} {
    set values {}
    dict for {corner figures} $timing {
        dict for {name value} $figures {
            if {[string match derate_* $name]} {
                lappend values $value
            }
        }
    }
    if {[llength $values] == 0} {
        error "no derate was read"
    }
    return [format %.1f [tcl::mathfunc::min {*}$values]]
}

# Run the stock flow and echo its steps
proc flowbench::run_flow {folder} {
    variable root
    variable period
    set log [file join $folder flow.log]
    set output [open $log w]
    set pipe [open |[list bash [file join $root flow run.sh] $period 2>@1]]
    set seen {}
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^flow: (.*)$} $line - message]} {
            say $message
        } elseif {[regexp {^([0-9]_[0-9_]*[a-z][a-z0-9_]*)\s+([0-9]+)\s+[0-9]+} $line - step seconds]
                && $step ni $seen} {
            lappend seen $step
            say "step $step, $seconds s"
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        error "the flow failed, see $log: $message"
    }
}

# Time the routed design at one corner
proc flowbench::run_timing {folder results corner} {
    global env
    variable root
    variable period
    set env(SEQ_CORNER) $corner
    set env(SEQ_RESULTS) $results
    set env(SEQ_OUT) $folder
    set env(SEQ_PERIOD_NS) $period
    set log [file join $folder sta_$corner.log]
    set failed [catch {exec openroad -no_init -threads 1 -exit [file join $root flow sta.tcl] >& $log} message]
    foreach line [split [slurp $log "timing log"] \n] {
        if {[regexp {^sta: (.*)$} $line - text]} {
            say $text
        }
    }
    if {$failed} {
        error "timing at the $corner corner failed, see $log: $message"
    }
    return [corner_report [slurp [file join $folder sta_$corner.txt] "$corner timing report"] $corner]
}

proc flowbench::run {} {
    global env
    variable root
    variable period
    variable corners

    # Check the inputs
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq {}} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    foreach {key fallback} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
        if {![info exists env($key)] || $env($key) eq {}} {
            set env($key) $fallback
        }
    }
    if {![file readable [file join $env(FLOW_HOME) Makefile]]} {
        error "no OpenROAD flow under $env(FLOW_HOME)"
    }
    set start [clock seconds]

    # Run the flow
    run_flow $folder
    set work [file join $root build flow]
    set results [file join $work results ihp-sg13g2 seq period$period]
    set route_log [slurp [file join $work logs ihp-sg13g2 seq period$period 5_2_route.log] "route log"]
    set drc_report [slurp [file join $work reports ihp-sg13g2 seq period$period 5_route_drc.rpt] "route DRC report"]
    set route [route_violations $route_log $drc_report]
    set antenna [antenna_violations $route_log]
    say "$route route violations, $antenna antenna violations"

    # Time both corners
    set timing [dict create]
    foreach corner $corners {
        dict set timing $corner [run_timing $folder $results $corner]
    }

    # Take the least derate
    set derate [least_derate $timing]
    say "flow and timing took [expr {[clock seconds] - $start}] s"

    # Print the figures
    puts "route_violations = $route"
    puts "antenna_violations = $antenna"
    puts "derate_pct = $derate"
    foreach corner $corners {
        puts "setup_slack_${corner}_ns = [format %.4f [dict get $timing $corner setup_slack_ns]]"
        puts "hold_slack_${corner}_ns = [format %.4f [dict get $timing $corner hold_slack_ns]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flowbench::run} message]} {
        puts stderr "flow: failed: $message"
        exit 1
    }
}
