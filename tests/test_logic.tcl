# Logic bench parser tests

package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic]
source [file join $root benches logic.tcl]

# Read a case without its label line
proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^# }] \n]
}

proc bench_summary {name} {
    logicbench::summary [case_text $name] {failures checks}
}

# Read summaries
test summary-clean "clean bench gives its counts" -body {
    bench_summary bench_clean.txt
} -result {failures 0 checks 767}

test summary-failed "failed bench gives its failures" -body {
    bench_summary bench_failed.txt
} -result {failures 2 checks 785}

test summary-reset "reset test counts unknown outputs" -body {
    list [logicbench::summary [case_text reset_clean.txt] {unknown_outputs samples}] \
        [logicbench::summary [case_text reset_unknown.txt] {unknown_outputs samples}]
} -result {{unknown_outputs 0 samples 13818} {unknown_outputs 6906 samples 13812}}

# Refuse broken summaries
test summary-missing "output cut before the summary fails" -body {
    bench_summary bench_no_summary.txt
} -returnCodes error -result {expected one summary line, found 0}

test summary-twice "two summaries fail" -body {
    bench_summary bench_two_summaries.txt
} -returnCodes error -result {expected one summary line, found 2}

test summary-garbled "a count that is not a number fails" -body {
    bench_summary bench_garbled_count.txt
} -returnCodes error -result {summary line gives failures the value nine, not a count}

test summary-unpaired "a name without its count fails" -body {
    bench_summary bench_missing_count.txt
} -returnCodes error -result {summary line without a count for each name: summary: failures checks 785}

test summary-unknown "an unknown name fails" -body {
    bench_summary bench_no_failures.txt
} -returnCodes error -result {summary line names an unknown count scored}

test summary-absent "a missing count fails" -body {
    logicbench::summary "summary: checks 785" {failures checks}
} -returnCodes error -result {summary line gives no failures}

test summary-wrong-run "a bench summary does not serve the reset test" -body {
    logicbench::summary [case_text bench_clean.txt] {unknown_outputs samples}
} -returnCodes error -result {summary line names an unknown count failures}

# Find simulator errors and compiler notes
test errors-fatal "a fatal model error is found" -body {
    list [llength [logicbench::simulator_errors [case_text vvp_fatal.txt]]] \
        [llength [logicbench::simulator_errors [case_text bench_clean.txt]]]
} -result {1 0}

test filter-notes "expected notes are dropped, other warnings kept" -body {
    lassign [logicbench::filter [case_text compile_notes.txt]] kept dropped
    list $dropped [llength $kept] [string match {*implicit definition of wire*} [lindex $kept 0]]
} -result {4 1 1}

set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    puts "test_logic: $failed of $total tests failed"
    exit 1
}
puts "test_logic: all $total tests passed"
