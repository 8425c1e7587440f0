# Trim tester tests

package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester trim.tcl]
set cases [file join $root tests cases tester]

# Read a table of gains, with the common mode at both points where it is given
proc load_table {name} {
    set handle [open [file join $::cases $name]]
    set gains [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq {} || [string match #* $line]} {
            continue
        }
        dict set gains [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    if {[dict size $gains] != 32} {
        error "$name holds [dict size $gains] codes, not 32"
    }
    return $gains
}

# Build a reading from a gain and the common mode at both points
# Inputs of +-0.25 V and an offset of 2^-9 V keep dyadic gains exact.
proc reading {code run gain {common_a 0.6} {common_b 0.6}} {
    set offset [expr {pow(2, -9)}]
    return [dict create code $code run $run end_time 7.49e-7 expected_end_time 7.49e-7 \
                vin_a 0.25 vin_b -0.25 \
                vout_a [expr {0.25 * $gain + $offset}] vout_b [expr {-0.25 * $gain + $offset}] \
                common_a $common_a common_b $common_b]
}

# Serve readings from a table
proc bench {gains code run} {
    lappend ::asked $code
    return [reading $code $run {*}[dict get $gains $code]]
}

# Serve readings with one fault
proc faulty {gains fault at code run} {
    set record [reading $code $run {*}[dict get $gains $code]]
    if {$run == $at} {
        set record [apply [list {record previous} $fault] $record $::previous]
    }
    set ::previous $record
    return $record
}

proc search_table {name} {
    set ::asked {}
    set result [tester::search [list bench [load_table $name]]]
    puts "  $name: code [dict get $result code] ([tester::bits [dict get $result code]]),\
          gain [dict get $result gain], codes read $::asked"
    return $result
}

proc refusal {name fault at} {
    set ::previous {}
    set gains [load_table $name]
    if {![catch {tester::search [list faulty $gains $fault $at]} message]} {
        return "accepted"
    }
    puts "  refused: $message"
    return $message
}

# Pick codes at known crossings
foreach {name code} {
    crossing_13_lower_nearer.txt 13
    crossing_13_upper_nearer.txt 14
    crossing_20_upper_nearer.txt 21
    crossing_26_lower_nearer.txt 26
    crossing_5_upper_nearer.txt 6
    tie_16_17.txt 16
    exact_19.txt 19
    all_above.txt 31
    all_below.txt 0
} {
    test pick-$name "nearest code to 2 in $name" -body {
        set result [search_table $name]
        set expected [lindex [dict get [load_table $name] $code] 0]
        list [dict get $result code] [expr {abs([dict get $result gain] - $expected) < 1e-12}]
    } -result [list $code 1]
}

test pick-readings "search returns its readings, at most six" -body {
    set result [search_table crossing_13_upper_nearer.txt]
    set codes {}
    set runs {}
    foreach reading [dict get $result readings] {
        lappend codes [dict get $reading code]
        lappend runs [dict get $reading run]
    }
    list $codes $runs
} -result {{16 8 12 14 13} {1 2 3 4 5}}

test pick-mid-scale-first "first reading is mid-scale" -body {
    search_table all_below.txt
    lindex $::asked 0
} -result 16

# Refuse bad readings
test refuse-missing "missing field names the reading" -body {
    refusal crossing_13_lower_nearer.txt {dict unset record vout_b; set record} 2
} -match glob -result "reading of code 8, run 2: vout_b is missing"

test refuse-garbled "garbled value names the reading" -body {
    refusal crossing_13_lower_nearer.txt {dict set record vout_a 0.49x1} 1
} -match glob -result "reading of code 16, run 1: vout_a is garbled*"

test refuse-nan "nan is garbled" -body {
    refusal crossing_13_lower_nearer.txt {dict set record vin_a nan} 3
} -match glob -result "reading of code 12, run 3: vin_a is garbled*"

test refuse-sentinel "sentinel names the reading" -body {
    refusal crossing_13_lower_nearer.txt {dict set record vout_b 9.99e9} 4
} -match glob -result "reading of code 14, run 4: vout_b still holds the sentinel*"

test refuse-repeated "repeated reading names the reading" -body {
    refusal crossing_13_lower_nearer.txt {set previous} 2
} -match glob -result "reading of code 8, run 2: it carries code 16"

test refuse-repeated-run "repeated run number" -body {
    refusal crossing_13_lower_nearer.txt {dict set record run 1} 2
} -match glob -result "reading of code 8, run 2: it carries run 1, so it is stale or repeated"

test refuse-stale "values identical to an earlier code" -body {
    refusal crossing_13_lower_nearer.txt {
        foreach field {vout_a vout_b vin_a vin_b} {
            dict set record $field [dict get $previous $field]
        }
        set record
    } 2
} -match glob -result "reading of code 8, run 2: every value repeats the reading of code 16, run 1, so it is stale"

test refuse-early "run that ended early" -body {
    refusal crossing_13_lower_nearer.txt {dict set record end_time 6.99e-7} 3
} -match glob -result "reading of code 12, run 3: the run ended at 6.99e-07 s, short of 7.49e-07 s"

test refuse-rising "gain that rises with the code" -body {
    refusal dip_at_8.txt {set record} 0
} -match glob -result "reading of code 8, run 2: gain 1.985* does not fall with the code against 1.989 in the reading of code 16, run 1"

test refuse-wrong-code "reading of another code" -body {
    refusal crossing_13_lower_nearer.txt {dict set record code 9} 2
} -match glob -result "reading of code 8, run 2: it carries code 9"

test refuse-common-missing "missing common mode names the reading" -body {
    refusal crossing_13_lower_nearer.txt {dict unset record common_a; set record} 1
} -match glob -result "reading of code 16, run 1: common_a is missing"

test refuse-common-garbled "garbled common mode names the reading" -body {
    refusal crossing_13_lower_nearer.txt {dict set record common_b 0.6.1} 2
} -match glob -result "reading of code 8, run 2: common_b is garbled*"

test refuse-common-sentinel "common mode left at the sentinel" -body {
    refusal crossing_13_lower_nearer.txt {dict set record common_b 9.99e9} 3
} -match glob -result "reading of code 12, run 3: common_b still holds the sentinel*"

# Refuse a common mode that moved between the input points
test refuse-common-rising "common mode rising by 1.2 mV" -body {
    refusal common_mode_moving_at_12.txt {set record} 0
} -result "reading of code 12, run 3: the output common mode moved by 1.200 mV between its input points\
           (0.600000 V, then 0.601200 V), more than 1 mV, so it had not settled"

test refuse-common-falling "common mode falling by 1.2 mV" -body {
    refusal common_mode_moving_at_12.txt {dict set record common_b 0.5983; set record} 2
} -match glob -result "reading of code 8, run 2: the output common mode moved by -1.200 mV between its input points\
           (0.599500 V, then 0.598300 V)*"

test accept-common-within "moves of 0.9 mV either way are accepted" -body {
    set ::previous {}
    set gains [load_table common_mode_moving_at_12.txt]
    set result [tester::search [list faulty $gains {dict set record common_b 0.6009; set record} 3]]
    set moves {}
    foreach reading [dict get $result readings] {
        lappend moves [format %.1f [expr {1e3 * ([dict get $reading common_b] - [dict get $reading common_a])}]]
    }
    list [dict get $result code] $moves
} -result {13 {-0.9 0.9 0.9 0.0 0.0}}

# Compute gain error and offset
test gain-error-high "gain error above 2" -body {
    format %.9f [tester::gain_error_pct 2.004]
} -result 0.200000000

test gain-error-low "gain error below 2" -body {
    format %.9f [tester::gain_error_pct 1.9976]
} -result -0.120000000

test gain-offset "gain and offset from unequal points, both orders" -body {
    set forward [dict create vin_a 0.25 vin_b -0.15 vout_a 0.504 vout_b -0.2976]
    set backward [dict create vin_a -0.15 vin_b 0.25 vout_a -0.2976 vout_b 0.504]
    set result {}
    foreach reading [list $forward $backward] {
        lappend result [format %.9f [tester::gain $reading]] [format %.9f [expr {1e3 * [tester::offset $reading]}]]
    }
    set result
} -result {2.004000000 1.500000000 2.004000000 1.500000000}

test offset-negative "negative offset" -body {
    set reading [dict create vin_a 0.2 vin_b -0.2 vout_a 0.3976 vout_b -0.4024]
    format %.9f [expr {1e3 * [tester::offset $reading]}]
} -result -1.200000000

test gain-equal-inputs "equal input points are refused" -body {
    tester::gain [dict create code 3 run 7 vin_a 0.2 vin_b 0.2 vout_a 0.4 vout_b 0.4]
} -returnCodes error -match glob -result "reading of code 3, run 7: both input points*"

# Report and exit
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    puts "test_tester: $failed of $total tests failed"
    exit 1
}
puts "test_tester: all $total tests passed"
