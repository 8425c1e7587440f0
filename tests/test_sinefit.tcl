# Sine fit tests

package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sinefit.tcl]
set pi [expr {acos(-1.0)}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_sinefit.[pid]]

# Write one case folder
# Samples fall 1 ns before each 50 ns clock edge. At 200 kHz a period is 100 samples,
# so sample 20 is placed on a crest and sample 70 on a trough, where an error does not pull the delay.
proc write_case {name delay errors args} {
    global pi scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set amplitude 0.25
    set frequency 200e3
    set crest [expr {21 * 50e-9 - 1e-9}]
    set phase [expr {$pi / 2 - 2 * $pi * $frequency * ($crest - $delay)}]

    set handle [open [file join $folder sine_source.txt] w]
    puts $handle "amplitude_v $amplitude"
    puts $handle "frequency_hz $frequency"
    puts $handle "phase_rad $phase"
    puts $handle "full_scale_v 1.0"
    close $handle

    set handle [open [file join $folder sine_samples.txt] w]
    for {set index 0} {$index < 100} {incr index} {
        set time [expr {($index + 1) * 50e-9 - 1e-9}]
        set value [expr {2 * $amplitude * sin(2 * $pi * $frequency * ($time - $delay) + $phase)}]
        if {[dict exists $errors $index]} {
            set value [expr {$value + [dict get $errors $index]}]
        }
        puts $handle [format "%.12e %.12e" $time $value]
    }
    close $handle
    return $folder
}

# Run the script on a folder
proc run_fit {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec [info nameofexecutable] $::script 2>@1} output]
    foreach line [split $output \n] {
        puts "  $line"
    }
    set figures [dict create failed $failed]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Fit known signals
test lag-one-error "2.5 ns lag with one sample 2 mV high" -body {
    set figures [run_fit [write_case lag 2.5e-9 {20 0.002}]]
    list [dict get $figures failed] \
        [near [dict get $figures sampling_delay_ns] 2.5 0.001] \
        [near [dict get $figures error_pct_fs] 0.2 1e-4]
} -result {0 1 1}

test lead-large-first "3.7 ns lead, 3 mV crest error before a 1.5 mV trough error" -body {
    set figures [run_fit [write_case lead_large_first -3.7e-9 {20 0.003 70 -0.0015}]]
    list [dict get $figures failed] \
        [near [dict get $figures sampling_delay_ns] -3.7 0.001] \
        [near [dict get $figures error_pct_fs] 0.3 1e-4]
} -result {0 1 1}

test lead-large-last "3.7 ns lead, 1.5 mV crest error before a 3 mV trough error" -body {
    set figures [run_fit [write_case lead_large_last -3.7e-9 {20 0.0015 70 -0.003}]]
    list [dict get $figures failed] \
        [near [dict get $figures sampling_delay_ns] -3.7 0.001] \
        [near [dict get $figures error_pct_fs] 0.3 1e-4]
} -result {0 1 1}

# Refuse bad inputs
test missing-samples "missing samples file" -body {
    set folder [write_case no_samples 0 {}]
    file delete [file join $folder sine_samples.txt]
    set figures [run_fit $folder]
    dict get $figures failed
} -result 1 -output "*sine_samples.txt is missing*" -match glob

test missing-source "missing source file" -body {
    set folder [write_case no_source 0 {}]
    file delete [file join $folder sine_source.txt]
    dict get [run_fit $folder] failed
} -result 1 -output "*sine_source.txt is missing*" -match glob

test garbled-line "garbled sample line" -body {
    set folder [write_case garbled 0 {}]
    set path [file join $folder sine_samples.txt]
    set handle [open $path]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lreplace $lines 4 4 "2.49e-07 0.1x7"] \n]
    close $handle
    dict get [run_fit $folder] failed
} -result 1 -output "*sine_samples.txt line 5 is garbled*" -match glob

test sentinel-line "sample left at the sentinel" -body {
    set folder [write_case sentinel 0 {}]
    set path [file join $folder sine_samples.txt]
    set handle [open $path]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lreplace $lines 9 9 "4.99e-07 9.99e+09"] \n]
    close $handle
    dict get [run_fit $folder] failed
} -result 1 -output "*sine_samples.txt line 10 holds the sentinel*" -match glob

test few-samples "seven samples" -body {
    set folder [write_case few 0 {}]
    set path [file join $folder sine_samples.txt]
    set handle [open $path]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 6] \n]
    close $handle
    dict get [run_fit $folder] failed
} -result 1 -output "*7 samples, fewer than 8*" -match glob

test missing-field "source without its phase" -body {
    set folder [write_case no_phase 0 {}]
    set path [file join $folder sine_source.txt]
    set handle [open $path]
    set lines [lsearch -all -inline -not [split [read -nonewline $handle] \n] phase_rad*]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    dict get [run_fit $folder] failed
} -result 1 -output "*gives no phase_rad*" -match glob

# Report and exit
file delete -force $scratch
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    puts "test_sinefit: $failed of $total tests failed"
    exit 1
}
puts "test_sinefit: all $total tests passed"
