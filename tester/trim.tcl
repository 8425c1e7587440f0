# Production trim tester

package require Tcl 8.6
package provide tester 1.0

namespace eval tester {
    variable target 2.0
    variable codes 32
    variable sentinel 9.99e9
    variable common_move 1e-3
    variable fields {code run end_time expected_end_time vout_a vout_b vin_a vin_b common_a common_b}
    variable values {vout_a vout_b vin_a vin_b}
}

proc tester::number {value} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= 1e300}]
}

proc tester::label {reading} {
    foreach field {code run} {
        set $field ?
        if {[dict exists $reading $field]} {
            set $field [dict get $reading $field]
        }
    }
    return "reading of code $code, run $run"
}

proc tester::gain {reading} {
    dict with reading {
        if {$vin_a == $vin_b} {
            error "[label $reading]: both input points are $vin_a V, so it has no gain"
        }
        return [expr {($vout_a - $vout_b) / ($vin_a - $vin_b)}]
    }
}

proc tester::gain_error_pct {gain} {
    variable target
    return [expr {($gain / $target - 1.0) * 100.0}]
}

# Offset is signed and input-referred: the output at zero input over the nominal gain.
proc tester::offset {reading} {
    variable target
    set gain [gain $reading]
    dict with reading {
        return [expr {($vout_a - $gain * $vin_a) / $target}]
    }
}

proc tester::check {reading code run earlier} {
    variable fields
    variable values
    variable sentinel
    variable common_move
    set label "reading of code $code, run $run"

    # Check every field
    foreach field $fields {
        if {![dict exists $reading $field]} {
            error "$label: $field is missing"
        }
        set value [dict get $reading $field]
        if {![number $value]} {
            error "$label: $field is garbled (\"$value\")"
        }
        if {$value == $sentinel} {
            error "$label: $field still holds the sentinel $sentinel, so it was never measured"
        }
    }

    # Match the request
    set carried [dict get $reading code]
    if {$carried != $code} {
        error "$label: it carries code $carried"
    }
    set carried [dict get $reading run]
    if {$carried != $run} {
        error "$label: it carries run $carried, so it is stale or repeated"
    }

    # Refuse an early end
    set end [dict get $reading end_time]
    set expected [dict get $reading expected_end_time]
    if {$end < $expected * (1.0 - 1e-9)} {
        error "$label: the run ended at [format %.9g $end] s, short of [format %.9g $expected] s"
    }

    # Refuse a common mode that moved between the input points
    set first [dict get $reading common_a]
    set second [dict get $reading common_b]
    set move [expr {$second - $first}]
    if {abs($move) > $common_move} {
        error "$label: the output common mode moved by [format %.3f [expr {1e3 * $move}]] mV between its input points\
               ([format %.6f $first] V, then [format %.6f $second] V), more than\
               [format %.3g [expr {1e3 * $common_move}]] mV, so it had not settled"
    }

    # Refuse stale values
    foreach other $earlier {
        set same 1
        foreach field $values {
            if {[dict get $reading $field] != [dict get $other $field]} {
                set same 0
            }
        }
        if {$same} {
            error "$label: every value repeats the [label $other], so it is stale"
        }
    }

    # Require gain to fall with code
    set gain [gain $reading]
    foreach other $earlier {
        set step [expr {$code - [dict get $other code]}]
        set change [expr {$gain - [gain $other]}]
        if {($step > 0 && $change > 0) || ($step < 0 && $change < 0)} {
            error "$label: gain $gain does not fall with the code against [format %.9g [gain $other]] in the [label $other]"
        }
    }
    return $reading
}

# Ties go to the lower code, which is the one with the gain above target.
proc tester::search {measure} {
    variable codes
    variable target
    set readings {}
    set gains [dict create]
    set low -1
    set high $codes
    set run 0

    # Bisect for the crossing
    set limit [expr {int(ceil(log($codes + 1) / log(2)))}]
    for {set step 0} {$step < $limit && $high - $low > 1} {incr step} {
        set code [expr {($low + $high + 1) / 2}]
        incr run
        set reading [check [{*}$measure $code $run] $code $run $readings]
        lappend readings $reading
        set gain [gain $reading]
        dict set gains $code $gain
        if {$gain >= $target} {
            set low $code
        } else {
            set high $code
        }
    }
    if {$high - $low > 1} {
        error "the search left codes $low to $high open after $limit readings"
    }

    # Pick the nearer neighbour
    set best {}
    foreach code [list $low $high] {
        if {![dict exists $gains $code]} {
            continue
        }
        set distance [expr {abs([dict get $gains $code] - $target)}]
        if {$best eq {} || $distance < $nearest} {
            set best $code
            set nearest $distance
        }
    }
    return [dict create code $best gain [dict get $gains $best] readings $readings]
}

proc tester::bits {code} {
    variable codes
    set width [expr {int(round(log($codes) / log(2)))}]
    return [format %0${width}b $code]
}
