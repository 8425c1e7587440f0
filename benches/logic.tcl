# Logic bench and reset test

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval logicbench {
    variable root $::root
    variable params [file join $::root model params_tt_1p20V_27C.txt]
    variable gates [file join $::root build seq seq.v]

    # Compiler notes that are expected and left out of the output
    # Icarus skips the cell models' specify blocks, so their ifnone paths only draw a note.
    variable quiet {
        {sorry: ifnone with an edge-sensitive path is not supported}
        {warning: timescale for seq inherited from another file}
        {: \.\.\.: The inherited timescale is here}
    }
}

proc logicbench::say {message} {
    puts "logic: $message"
    flush stdout
}

proc logicbench::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the summary line of a run
# It holds names and counts, for example "summary: failures 0 checks 767".
proc logicbench::summary {text keys} {
    set lines [regexp -all -inline -line {^summary:.*$} $text]
    if {[llength $lines] != 1} {
        error "expected one summary line, found [llength $lines]"
    }
    set words [regexp -all -inline {\S+} [string range [lindex $lines 0] [string length summary:] end]]
    if {[llength $words] % 2 != 0} {
        error "summary line without a count for each name: [lindex $lines 0]"
    }
    set counts [dict create]
    foreach {name value} $words {
        if {$name ni $keys} {
            error "summary line names an unknown count $name"
        }
        if {[dict exists $counts $name]} {
            error "summary line repeats $name"
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "summary line gives $name the value $value, not a count"
        }
        dict set counts $name [scan $value %d]
    }
    foreach name $keys {
        if {![dict exists $counts $name]} {
            error "summary line gives no $name"
        }
    }
    return $counts
}

# Find error lines of the simulator
proc logicbench::simulator_errors {text} {
    return [regexp -all -inline -line {^(?:ERROR|FATAL|Error|Fatal|error|fatal)\M.*$} $text]
}

# Drop the expected notes from compiler output
proc logicbench::filter {text} {
    variable quiet
    set kept {}
    set dropped 0
    foreach line [split [string trimright $text] \n] {
        set match 0
        foreach pattern $quiet {
            if {[regexp -- $pattern $line]} {
                set match 1
                break
            }
        }
        if {$match} {
            incr dropped
        } elseif {$line ne {}} {
            lappend kept $line
        }
    }
    return [list $kept $dropped]
}

# Compile one image with Icarus
proc logicbench::compile {folder name sources} {
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.compile.log]
    file delete -force $image
    set failed [catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    lassign [filter $output] kept dropped
    foreach line $kept {
        say "$name: $line"
    }
    if {$failed || ![file exists $image]} {
        error "iverilog failed on $name, see $log"
    }
    say "$name: compiled [llength $sources] files, $dropped expected notes left out"
    return $image
}

# Run one image and read its summary
proc logicbench::simulate {folder name image keys args} {
    set log [file join $folder $name.log]
    set failed [catch {exec vvp -n $image {*}$args 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    foreach line [split [string trimright $output] \n] {
        regsub {^(?:logic bench|reset test): } $line {} line
        say "$name: $line"
    }
    if {$failed} {
        error "vvp failed on $name, see $log"
    }
    set errors [simulator_errors $output]
    if {[llength $errors] > 0} {
        error "$name printed [llength $errors] error lines, the first: [lindex $errors 0]"
    }
    return [summary $output $keys]
}

proc logicbench::run {} {
    global env
    variable root
    variable params
    variable gates

    # Check the inputs
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq {}} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set rtl [file join $root rtl seq.sv]
    set model [file join $root model shelgain.sv]
    foreach path [list $rtl $model $params $gates [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]] {
        if {![file readable $path]} {
            error "$path is missing or unreadable"
        }
    }
    if {[file mtime $gates] < [file mtime $rtl]} {
        error "$gates is older than $rtl, so run make netlists first"
    }
    say "working in $folder, parameters [file tail $params]"

    # Run the bench around the model
    set image [compile $folder bench [list [file join $root benches logic bench.sv] $model $rtl]]
    set bench [simulate $folder bench $image {failures checks} +shelgain_params=$params]
    if {[dict get $bench checks] == 0} {
        error "the logic bench made no checks"
    }

    # Run the reset test on the RTL and the gates
    set test [file join $root benches logic reset_test.sv]
    set unknown 0
    foreach {name sources} [list \
            reset_rtl [list $test $rtl] \
            reset_gates [list $test $gates [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]] {
        set image [compile $folder $name $sources]
        set counts [simulate $folder $name $image {unknown_outputs samples}]
        if {[dict get $counts samples] == 0} {
            error "$name sampled no output"
        }
        say "$name: [dict get $counts unknown_outputs] unknown of [dict get $counts samples] samples"
        incr unknown [dict get $counts unknown_outputs]
    }

    # Print the figures
    puts "failures = [dict get $bench failures]"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logicbench::run} message]} {
        puts stderr "logic: failed: $message"
        exit 1
    }
}
