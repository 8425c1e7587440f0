# Trim bench tests

package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches trim.tcl]
set cases [file join $root tests cases trim]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_trim_bench.[pid]]
source $bench

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Prepare a run folder
# Its own start-up file keeps the stand-in runs free of the kit.
proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    set handle [open [file join $path .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    return $path
}

# Run the bench as signoff does
proc run_bench {name header top} {
    global env cases
    set keys {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SPICE_USERINIT_DIR}
    foreach key $keys {
        if {[info exists env($key)]} {
            set saved($key) $env($key)
            unset env($key)
        }
    }
    set env(SIGNOFF_DIR) [folder $name]
    set env(SIGNOFF_HEADER) [file join $cases $header]
    set env(SIGNOFF_NETLIST) [file join $cases standin_cells.spice]
    set env(SIGNOFF_CORNER) $name
    set failed [catch {exec [info nameofexecutable] $::bench [file join $cases $top] 2>@1} output]
    foreach key $keys {
        catch {unset env($key)}
        if {[info exists saved($key)]} {
            set env($key) $saved($key)
        }
    }
    foreach line [split $output \n] {
        puts "  $line"
    }
    set figures [dict create failed $failed output $output]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Swap the header to typical
test header-typical "ss mismatch header becomes the typical one" -body {
    set typical [trimbench::typical_header [slurp [file join $cases header_ss_mismatch.spice]]]
    foreach line [split [string trimright $typical \n] \n] {
        puts "  $line"
    }
    string equal $typical [slurp [file join $cases header_ss_mismatch_typical.spice]]
} -result 1

test header-keeps-draw "seed and mismatch suffixes stay" -body {
    set typical [trimbench::typical_header [slurp [file join $cases header_ss_mismatch.spice]]]
    list [regexp -line {^\.option seed=4 } $typical] \
        [regexp -all -line {^\.lib \S+ (mos|res|cap|hbt)_(tt|typ)_mismatch$} $typical] \
        [regexp -line {^\.lib \S+ dio_tt$} $typical] \
        [regexp {_ss|_ff|_wcs|_bcs} $typical]
} -result {1 5 1 0}

test header-levels "temperature and supplies are typical" -body {
    set typical [trimbench::typical_header [slurp [file join $cases header_ss_mismatch.spice]]]
    list [regexp -all -line {^\.temp 27$} $typical] [regexp -all -line {^\.temp} $typical] \
        [trimbench::header_param $typical vdd] [trimbench::header_param $typical vddd]
} -result {1 1 1.2 1.2}

test header-adds-missing "missing temperature and vddd are added" -body {
    set typical [trimbench::typical_header ".option seed=9\n.param vdd=1.32\n"]
    list [regexp -line {^\.temp 27$} $typical] [trimbench::header_param $typical vdd] \
        [trimbench::header_param $typical vddd] [regexp -line {^\.option seed=9$} $typical]
} -result {1 1.2 1.2 1}

test header-is-typical "a typical header is recognised, a hot one is not" -body {
    set typical [slurp [file join $cases header_standin_typical.spice]]
    set hot [slurp [file join $cases header_standin_hot.spice]]
    list [expr {[trimbench::canonical $typical] eq [trimbench::canonical [trimbench::typical_header $typical]]}] \
        [expr {[trimbench::canonical $hot] eq [trimbench::canonical [trimbench::typical_header $hot]]}]
} -result {1 0}

# Run the bench on the stand-in
test standin-hot "stand-in trimmed at typical, judged hot" -body {
    set figures [run_bench hot header_standin_hot.spice standin_top.spice]
    list [dict get $figures failed] [dict get $figures trim_code] \
        [near [dict get $figures gain_error_pct] 0.034 1e-6] \
        [near [dict get $figures gain_error_untrimmed_pct] 0.086 1e-6] \
        [near [dict get $figures offset_mv] 1.5 1e-6] \
        [regexp {corner code 14 \(01110\) run 1} [dict get $figures output]]
} -result {0 14 1 1 1 1}

test standin-typical "stand-in at typical reuses the search" -body {
    set figures [run_bench typical header_standin_typical.spice standin_top.spice]
    list [dict get $figures failed] [dict get $figures trim_code] \
        [near [dict get $figures gain_error_pct] 0.015 1e-6] \
        [near [dict get $figures gain_error_untrimmed_pct] 0.135 1e-6] \
        [regexp {search readings serve} [dict get $figures output]]
} -result {0 14 1 1 1}

# Wait for the common mode
# It falls as 20 mV exp(-t/300 ns). Its span over three phase-2 ends first falls under 0.1 mV
# at the end at 1349 ns (cycle 27), so the first point is read there and the second three
# cycles later.
test standin-settling "first reading waits for the common mode" -body {
    set figures [run_bench settling header_standin_typical.spice standin_settling_top.spice]
    set output [dict get $figures output]
    regexp {typical code 16 \(10000\) run 1: gain (\S+), output common mode (\S+) and (\S+) V after (\d+) and (\d+) cycles, at (\S+) ns} \
        $output -> gain common_a common_b count_a count_b end
    set expected_a [expr {0.6 + 0.02 * exp(-1349.0 / 300.0)}]
    set expected_b [expr {0.6 + 0.02 * exp(-1499.0 / 300.0)}]
    puts "  common mode $common_a and $common_b V, expected near $expected_a and $expected_b V"
    list [dict get $figures failed] [dict get $figures trim_code] $count_a $count_b $end \
        [near $common_a $expected_a 2e-6] [near $common_b $expected_b 2e-6] [near $gain 1.9973 1e-6]
} -result {0 14 27 3 1499 1 1 1}

test standin-drifting "common mode that never settles fails the bench" -body {
    set figures [run_bench drifting header_standin_typical.spice standin_drifting_top.spice]
    list [dict get $figures failed] [dict exists $figures trim_code] \
        [regexp {trim: failed: typical reading of code 16, run 1: the output common mode still spanned 0\.2000 mV over the last 3 phase-2 ends after 120 cycles} \
             [dict get $figures output]]
} -result {1 0 1}

test standin-input-common "common mode that follows the input is refused" -body {
    set figures [run_bench input_common header_standin_typical.spice standin_input_common_top.spice]
    list [dict get $figures failed] [dict exists $figures trim_code] \
        [regexp {trim: failed: reading of code 16, run 1: the output common mode moved by -2\.400 mV between its input points \(0\.601200 V, then 0\.598800 V\)} \
             [dict get $figures output]]
} -result {1 0 1}

# Refuse failed runs
test broken-deck "ngspice error fails the bench" -body {
    set figures [run_bench broken header_standin_hot.spice standin_broken_top.spice]
    list [dict get $figures failed] [dict exists $figures trim_code] \
        [regexp {trim: failed: ngspice \(typical\) failed: .*unknown subckt} [dict get $figures output]]
} -result {1 0 1}

test missing-header "missing header fails the bench" -body {
    set figures [run_bench no_header header_absent.spice standin_top.spice]
    list [dict get $figures failed] [regexp {header_absent.spice is missing} [dict get $figures output]]
} -result {1 1}

test early-end "transient that ends before the reading is refused" -body {
    set path [folder early]
    set deck [file join $path trim_typical.spice]
    set header [file join $cases header_standin_typical.spice]
    trimbench::write_deck $deck "early end" $header [file join $cases standin_cells.spice] [file join $cases standin_top.spice]
    trimbench::start early $path $deck [slurp $header] 12
    set trimbench::session_early(stop) 720e-9
    catch {tester::search [list trimbench::measure early]} message
    trimbench::finish early
    puts "  refused: $message"
    set message
} -match glob -result "reading of code 8, run 2: the run ended at 7.2e-07 s, short of 7.99e-07 s"

# Report and exit
file delete -force $scratch
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    puts "test_trim_bench: $failed of $total tests failed"
    exit 1
}
puts "test_trim_bench: all $total tests passed"
