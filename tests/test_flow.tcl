# Flow bench parser tests

package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
set fixtures [file join $root tests fixtures flow]
source [file join $root benches flow.tcl]

# Read a case without its label line
proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^# }] \n]
}

proc fixture_text {name} {
    set handle [open [file join $::fixtures $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Count route and antenna violations
test route-clean "clean route gives no violation" -body {
    list [flowbench::route_violations [case_text route_clean.log] [case_text drc_clean.rpt]] \
        [flowbench::antenna_violations [case_text route_clean.log]]
} -result {0 0}

test route-two "last count and two markers agree" -body {
    flowbench::route_violations [case_text route_two.log] [case_text drc_two.rpt]
} -result 2

test route-fixture "log of a flow run" -body {
    list [flowbench::route_violations [fixture_text 5_2_route.log] {}] \
        [flowbench::antenna_violations [fixture_text 5_2_route.log]]
} -result {0 0}

test antenna-count "last antenna check after routing counts" -body {
    flowbench::antenna_violations [case_text route_antenna.log]
} -result 3

# Refuse broken route logs
test route-mismatch "log and report that disagree fail" -body {
    flowbench::route_violations [case_text route_two.log] [case_text drc_one.rpt]
} -returnCodes error -result {the route log counts 2 violations but the report holds 1 markers}

test route-unfinished "unfinished routing fails" -body {
    flowbench::route_violations [case_text route_unfinished.log] {}
} -returnCodes error -result {the route log does not say that detailed routing completed}

test route-no-count "log without a count fails" -body {
    flowbench::route_violations [case_text route_no_count.log] {}
} -returnCodes error -result {the route log gives no count of violations}

test antenna-unfinished "antenna check of unfinished routing fails" -body {
    flowbench::antenna_violations [case_text route_unfinished.log]
} -returnCodes error -result {the route log does not say that detailed routing completed}

test antenna-before "antenna check only before routing fails" -body {
    flowbench::antenna_violations [case_text route_antenna_before.log]
} -returnCodes error -result {the route log has no antenna check after routing}

test antenna-odd "pins without nets in violation fail" -body {
    flowbench::antenna_violations [case_text route_antenna_odd.log]
} -returnCodes error -result {the antenna check finds 0 nets but 2 pins in violation}

# Read corner reports
test corner-known "slow report gives its figures" -body {
    set values [flowbench::corner_report [case_text sta_slow.txt] slow]
    list [dict get $values setup_slack_ns] [dict get $values hold_slack_ns] \
        [dict get $values derate_net_early_pct] [dict get $values library]
} -result {38.8253 0.3686 5.002 sg13g2_stdcell_slow_1p08V_125C.lib}

test corner-fixture "reports of a flow run" -body {
    set slow [flowbench::corner_report [fixture_text sta_slow.txt] slow]
    set fast [flowbench::corner_report [fixture_text sta_fast.txt] fast]
    list [dict get $slow rc_scale] [dict get $fast rc_scale] \
        [expr {[dict get $slow hold_slack_ns] > 0}] [expr {[dict get $fast hold_slack_ns] > 0}]
} -result {1.11 0.89 1 1}

test derate-least "least derate of both corners" -body {
    set slow [flowbench::corner_report [fixture_text sta_slow.txt] slow]
    set fast [flowbench::corner_report [fixture_text sta_fast.txt] fast]
    dict set fast derate_net_late_pct 4.2
    list [flowbench::least_derate [dict create slow $slow]] \
        [flowbench::least_derate [dict create slow $slow fast $fast]]
} -result {5.0 4.2}

test derate-none "no derate fails" -body {
    flowbench::least_derate [dict create slow {setup_slack_ns 1.0}]
} -returnCodes error -result {no derate was read}

test corner-no-hold "missing hold slack fails" -body {
    flowbench::corner_report [case_text sta_no_hold.txt] slow
} -returnCodes error -result {the slow report gives no hold_slack_ns}

test corner-garbled "hold slack that is not a number fails" -body {
    flowbench::corner_report [case_text sta_garbled.txt] slow
} -returnCodes error -result {line 5 of the slow report gives hold_slack_ns the value n/a, not a number}

test corner-wrong "fast report read as the slow one fails" -body {
    flowbench::corner_report [case_text sta_wrong_corner.txt] slow
} -returnCodes error -result {the slow report is of corner fast}

test corner-repeated "repeated figure fails" -body {
    flowbench::corner_report [case_text sta_repeated.txt] slow
} -returnCodes error -result {line 10 of the slow report repeats setup_slack_ns}

test corner-unknown "unknown figure fails" -body {
    flowbench::corner_report [case_text sta_unknown.txt] slow
} -returnCodes error -result {line 10 of the slow report names an unknown figure wns_ns}

test corner-crash "crash message fails" -body {
    flowbench::corner_report [case_text sta_crash.txt] slow
} -returnCodes error -result {line 10 of the slow report is garbled: Signal 11 received}

test corner-empty "empty report fails" -body {
    flowbench::corner_report {} slow
} -returnCodes error -result {the slow report gives no corner}

set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    puts "test_flow: $failed of $total tests failed"
    exit 1
}
puts "test_flow: all $total tests passed"
