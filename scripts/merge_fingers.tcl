# Merge extracted fingers

# Magic writes each finger as a device, about 750 PSP instances against 60 in
# the schematic, which makes a stage cycle five times as long. Parallel fingers
# become one instance with ng fingers, and every capacitor is kept.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        fail "cannot read the value '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# Key a length by its value, so 0.35u and 3.5e-7 group alike
proc length {text} {
    return [format %.6g [value $text]]
}

# Read a netlist with its continuation lines joined
proc netlist {path what} {
    if {![file readable $path]} {
        fail "the $what $path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    return $text
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice SCHEMATIC.spice MERGED.spice"
}
lassign $argv source schematic target
set text [netlist $source "extracted netlist"]

# Name each merged device after its schematic twin, which the benches probe
set reference [netlist $schematic "schematic netlist"]
set names [dict create]
set top [file rootname [file tail $schematic]]
set inside 0
foreach line [split $reference \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq $top}]
        continue
    }
    if {$first eq ".ends"} {
        set inside 0
        continue
    }
    if {!$inside || ![regexp {^sg13_(lv|hv)_[np]mos$} [lindex $words 5]]} {
        continue
    }
    lassign $words name drain gate sourcenet bulk model
    if {![regexp {\ml=(\S+)} $line -> drawn]} {
        fail "$name of $schematic has no l"
    }
    set key [list $model [length $drawn] $gate $bulk {*}[lsort [list $drain $sourcenet]]]
    if {[dict exists $names $key]} {
        dict set names $key {}
    } else {
        dict set names $key $name
    }
}

set head {}
set tail {}
set groups [dict create]
set order {}
set fingers 0
set inside 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set inside 1
        lappend head $line
        continue
    }
    if {$first eq ".ends"} {
        set inside 0
        lappend tail $line
        continue
    }
    set model [lindex $words 5]
    if {!$inside || ![string match -nocase {x*} $first] || ![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
        if {$inside} {
            lappend tail $line
        } else {
            lappend head $line
        }
        continue
    }

    # One finger
    lassign $words name drain gate sourcenet bulk
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key number]} {
            fail "cannot read '$word' of $name"
        }
        dict set parameters $key $number
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "$name has no $key"
        }
    }
    set ends [lsort [list $drain $sourcenet]]
    set key [list $model [length [dict get $parameters l]] $gate $bulk {*}$ends]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create drain $drain source $sourcenet count 0 \
            w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 extra {}]
        lappend order $key
        foreach extra [dict keys $parameters] {
            if {$extra ni {w l ad as pd ps m ng}} {
                dict set groups $key extra [concat [dict get $groups $key extra] \
                    [list $extra [dict get $parameters $extra]]]
            }
        }
    }
    set multiple 1
    if {[dict exists $parameters m]} {
        set multiple [dict get $parameters m]
    }
    if {[dict exists $parameters ng] && [dict get $parameters ng] != 1} {
        fail "$name already has ng=[dict get $parameters ng]"
    }
    set group [dict get $groups $key]
    dict incr group count $multiple
    foreach quantity {w ad as pd ps} {
        if {[dict exists $parameters $quantity]} {
            dict set group $quantity [expr {[dict get $group $quantity]
                + $multiple * [value [dict get $parameters $quantity]]}]
        }
    }
    dict set groups $key $group
    incr fingers $multiple
}
if {$fingers == 0} {
    fail "$source holds no MOS finger of the kit"
}

# Write one instance a group
set lines [linsert $head 0 "* written by scripts/merge_fingers.tcl from $source"]
set index 0
foreach key $order {
    set group [dict get $groups $key]
    lassign $key model drawn gate bulk
    set name XF$index
    if {[dict exists $names $key] && [dict get $names $key] ne ""} {
        set name [dict get $names $key]
    }
    set line [format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d" $name \
        [dict get $group drain] $gate [dict get $group source] $bulk $model \
        [expr {[dict get $group w] * 1e6}] [expr {$drawn * 1e6}] [dict get $group count]]
    foreach quantity {ad as} {
        append line [format " %s=%.6gp" $quantity [expr {[dict get $group $quantity] * 1e12}]]
    }
    foreach quantity {pd ps} {
        append line [format " %s=%.6gu" $quantity [expr {[dict get $group $quantity] * 1e6}]]
    }
    foreach {extra number} [dict get $group extra] {
        append line " $extra=$number"
    }
    lappend lines $line
    incr index
}
set lines [concat $lines $tail]

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel [join $lines \n]
close $channel
puts "merge_fingers: $fingers fingers of $source in $index instances, written to $target"
