# Sine fit with a free sampling delay

package require Tcl 8.6

set pi [expr {acos(-1.0)}]

proc fail {message} {
    puts stderr "sinefit: $message"
    exit 1
}

proc number {value} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    return [expr {[regexp $pattern $value] && abs(double($value)) <= 1e300}]
}

# Read numeric lines, skipping blanks and comments
proc read_lines {path} {
    set name [file tail $path]
    if {![file readable $path]} {
        fail "$path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set count 0
    foreach line [split $text \n] {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match #* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 2} {
            fail "$name line $count has [llength $words] fields, not 2: \"$line\""
        }
        lappend rows $count {*}$words
    }
    return $rows
}

proc read_source {path} {
    set name [file tail $path]
    set source [dict create]
    foreach {count key value} [read_lines $path] {
        if {![number $value]} {
            fail "$name line $count: $key is garbled (\"$value\")"
        }
        if {[dict exists $source $key]} {
            fail "$name line $count: $key is given twice"
        }
        dict set source $key [expr {double($value)}]
    }
    foreach key {amplitude_v frequency_hz phase_rad full_scale_v} {
        if {![dict exists $source $key]} {
            fail "$name gives no $key"
        }
    }
    foreach key {amplitude_v frequency_hz full_scale_v} {
        if {[dict get $source $key] <= 0} {
            fail "$name: $key must be positive, not [dict get $source $key]"
        }
    }
    return $source
}

proc read_samples {path} {
    set name [file tail $path]
    set times {}
    set values {}
    foreach {count time value} [read_lines $path] {
        if {![number $time] || ![number $value]} {
            fail "$name line $count is garbled: \"$time $value\""
        }
        if {abs($value) >= 9.99e9} {
            fail "$name line $count holds the sentinel $value, so its measure failed"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 8} {
        fail "$name holds [llength $times] samples, fewer than 8"
    }
    return [list $times $values]
}

proc fit {delay time} {
    global source pi
    dict with source {
        return [expr {2.0 * $amplitude_v * sin(2.0 * $pi * $frequency_hz * ($time - $delay) + $phase_rad)}]
    }
}

proc residual {delay} {
    global times values
    set sum 0.0
    foreach time $times value $values {
        set sum [expr {$sum + ($value - [fit $delay $time]) ** 2}]
    }
    return $sum
}

# Read both files
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set, so the run folder is unknown"
}
set source [read_source [file join $env(SIGNOFF_DIR) sine_source.txt]]
lassign [read_samples [file join $env(SIGNOFF_DIR) sine_samples.txt]] times values
puts "sinefit: [llength $times] samples, source [dict get $source amplitude_v] V at [dict get $source frequency_hz] Hz"

# Scan the delay range coarsely
set lowest -25e-9
set highest 25e-9
set steps 200
set spacing [expr {($highest - $lowest) / $steps}]
set best 0
for {set index 0} {$index <= $steps} {incr index} {
    set sum [residual [expr {$lowest + $index * $spacing}]]
    if {$index == 0 || $sum < $smallest} {
        set smallest $sum
        set best $index
    }
}
if {$best == 0 || $best == $steps} {
    fail "the best delay lies at the edge of -25 to +25 ns, so the fit has no minimum inside it"
}

# Refine by golden section
set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
set left [expr {$lowest + ($best - 1) * $spacing}]
set right [expr {$lowest + ($best + 1) * $spacing}]
set inner_left [expr {$right - $ratio * ($right - $left)}]
set inner_right [expr {$left + $ratio * ($right - $left)}]
set sum_left [residual $inner_left]
set sum_right [residual $inner_right]
for {set step 0} {$step < 60} {incr step} {
    if {$sum_left < $sum_right} {
        set right $inner_right
        set inner_right $inner_left
        set sum_right $sum_left
        set inner_left [expr {$right - $ratio * ($right - $left)}]
        set sum_left [residual $inner_left]
    } else {
        set left $inner_left
        set inner_left $inner_right
        set sum_left $sum_right
        set inner_right [expr {$left + $ratio * ($right - $left)}]
        set sum_right [residual $inner_right]
    }
}
set delay [expr {($left + $right) / 2.0}]

# Find the largest deviation
set largest 0.0
set worst 0
foreach time $times value $values {
    set deviation [expr {abs($value - [fit $delay $time])}]
    if {$deviation > $largest} {
        set largest $deviation
        set worst $time
    }
}
puts "sinefit: largest deviation [format %.4g [expr {1e3 * $largest}]] mV at [format %.6g $worst] s"

puts "sampling_delay_ns = [format %.6g [expr {$delay * 1e9}]]"
puts "error_pct_fs = [format %.6g [expr {100.0 * $largest / [dict get $source full_scale_v]}]]"
