# Trim bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester trim.tcl]
source [file join $root scripts spiceinit.tcl]

namespace eval trimbench {
    variable root $::root
    variable period 50e-9
    variable warmup 8
    variable cycles 3
    # Take a reading once the output common mode spans at most 0.1 mV over the last three
    # phase-2 ends. While it loses at least a twentieth of its error a cycle, under 1 mV is
    # then left, and a ring with a period of two or three cycles shows in the span.
    variable settled_span 0.1e-3
    variable window 3
    variable settle_limit 120
    variable lead 1e-9
    variable step 0.5e-9
    variable inputs {0.2 -0.2}
    variable pins {trim4 trim3 trim2 trim1 trim0}
    variable log_lines 2000000
}

proc trimbench::say {message} {
    puts "trim: $message"
    flush stdout
}

proc trimbench::listing {items} {
    if {[llength $items] == 0} {
        return none
    }
    return [join $items {, }]
}

proc trimbench::slurp {path what} {
    if {![file readable $path]} {
        error "the $what $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Swap corner sections for typical ones
# A _mismatch suffix and the seed line stay, so the typical search sees the same draw.
proc trimbench::typical_header {text} {
    set typical {mos tt res typ cap typ hbt typ dio tt}
    set lines {}
    set found {}
    foreach line [split [string trimright $text \n] \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [llength $words] == 3
                && [regexp -nocase {^(mos|res|cap|hbt|dio)_[a-z]+((_mismatch|_stat)?)$} [lindex $words 2] -> kind suffix]} {
            set kind [string tolower $kind]
            set line "[lrange $words 0 1] ${kind}_[dict get $typical $kind]$suffix"
        } elseif {$keyword eq ".temp"} {
            set line ".temp 27"
            lappend found temp
        } elseif {$keyword eq ".param"} {
            foreach name {vdd vddd} {
                if {[regsub -nocase "(^|\\s)($name\\s*=\\s*)\[^\\s\]+" $line {\1\21.2} line]} {
                    lappend found $name
                }
            }
        }
        lappend lines $line
    }

    # Add what the header lacks
    if {"temp" ni $found} {
        lappend lines ".temp 27"
    }
    foreach name {vdd vddd} {
        if {$name ni $found} {
            lappend lines ".param $name=1.2"
        }
    }
    return "[join $lines \n]\n"
}

# Reduce a header to its meaning
proc trimbench::canonical {text} {
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} {
            continue
        }
        set normal {}
        foreach word $words {
            if {[regexp {^([a-z_]\w*=)?([-+0-9.e]+)$} $word -> name value] && [string is double -strict $value]} {
                set word $name[expr {double($value)}]
            }
            lappend normal $word
        }
        lappend lines $normal
    }
    return $lines
}

proc trimbench::header_param {text name} {
    if {![regexp -nocase -line "^\\.param.*\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]
            || ![string is double -strict $value]} {
        error "the header sets no .param $name"
    }
    return $value
}

proc trimbench::summary {text} {
    set sections {}
    foreach {- section} [regexp -all -inline -nocase -line {^\.lib\s+\S+\s+(\S+)} $text] {
        lappend sections $section
    }
    set seed none
    regexp -nocase -line {^\.option.*\mseed\s*=\s*(\d+)} $text -> seed
    set temp none
    regexp -nocase -line {^\.temp\s+(\S+)} $text -> temp
    return "sections [listing $sections], seed $seed, temperature $temp C,\
            vdd [header_param $text vdd] V, vddd [header_param $text vddd] V"
}

proc trimbench::write_deck {path title header netlist top} {
    variable root
    set handle [open $path w]
    puts $handle "* $title"
    set stimulus [file join $root benches core_stimulus.spice]
    set code [file join $root benches core_code.spice]
    set circuit [file join $root benches trim_run.spice]
    foreach included [list $header $netlist $top $stimulus $code $circuit] {
        puts $handle ".include \"[file normalize $included]\""
    }
    puts $handle ".end"
    close $handle
}

# Start one ngspice in pipe mode
proc trimbench::start {name folder deck header points} {
    variable period
    variable warmup
    variable settle_limit
    upvar #0 trimbench::session_$name session
    set here [pwd]
    cd $folder
    try {
        set channel [open "|ngspice -p 2>@1" r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line -translation lf
    array set session [list channel $channel log [open [file join $folder trim_$name.log] w] \
                           markers 0 started 0 cycle 0 vddd [header_param $header vddd] \
                           stop [expr {($warmup + $settle_limit * $points) * $period}]]
    set reply [send $name [list "set num_threads=1" "set numdgt=12" "source [file tail $deck]"]]
    if {![regexp -line {^Circuit: } [join $reply \n]]} {
        error "ngspice ($name) loaded no circuit from $deck; see trim_$name.log"
    }
    return $name
}

# Send commands and read up to a marker
proc trimbench::send {name commands} {
    variable log_lines
    upvar #0 trimbench::session_$name session
    set error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such (vector|command)|Unable to open|is not a valid .* line|Too (few|many) parameters|Could not find|unknown subckt}
    set marker "@@trim[incr session(markers)]"
    foreach command $commands {
        puts $session(channel) $command
    }
    puts $session(channel) "echo $marker"
    set reply {}
    for {set count 0} {$count < $log_lines} {incr count} {
        if {[gets $session(channel) line] < 0} {
            error "ngspice ($name) ended before answering \"[lindex $commands end]\"; see trim_$name.log"
        }
        puts $session(log) $line
        if {[string trim $line] eq $marker} {
            return $reply
        }
        if {[regexp $error_pattern $line]} {
            flush $session(log)
            error "ngspice ($name) failed: [string trim $line]"
        }
        lappend reply $line
    }
    error "ngspice ($name) wrote more than $log_lines lines without answering"
}

proc trimbench::finish {name} {
    upvar #0 trimbench::session_$name session
    if {![info exists session(channel)]} {
        return
    }
    catch {
        puts $session(channel) quit
        close $session(channel) write
        while {[gets $session(channel) line] >= 0} {
            puts $session(log) $line
        }
    }
    catch {close $session(channel)}
    catch {close $session(log)}
    unset session
}

# Run cycle by cycle until the output common mode has settled
# An early end or a failed value goes back in the reading, where the tester refuses it.
proc trimbench::settle {name label least commands} {
    variable period
    variable lead
    variable step
    variable settled_span
    variable window
    variable settle_limit
    upvar #0 trimbench::session_$name session
    set sentinel $tester::sentinel
    set commons {}
    set span ?
    for {set count 1} {$count <= $settle_limit} {incr count} {

        # Clear the values and run to the next phase-2 end
        incr session(cycle)
        set expected [expr {$session(cycle) * $period - $lead}]
        lappend commands "let trim_end = $sentinel" "let trim_vout = $sentinel" "let trim_vin = $sentinel" \
            "let trim_common = $sentinel" "delete all" [format "stop when time = %.12g" $expected]
        if {$session(started)} {
            lappend commands resume
        } else {
            lappend commands [format "tran %.6g %.12g" $step $session(stop)]
            set session(started) 1
        }
        set reply [send $name $commands]
        set commands {}
        if {[regexp {Transient op finished} [join $reply \n]]} {
            say "note: $name operating point found only by the transient fallback, so a latch may have started undecided"
        }

        # Take the last time point
        set reply [send $name {
            "let trim_count = length(time)"
            "let trim_end = time[trim_count-1]"
            "let trim_vout = v(outp)[trim_count-1] - v(outn)[trim_count-1]"
            "let trim_vin = v(inp)[trim_count-1] - v(inn)[trim_count-1]"
            "let trim_common = (v(outp)[trim_count-1] + v(outn)[trim_count-1]) / 2"
            "print trim_end" "print trim_vout" "print trim_vin" "print trim_common"
        }]
        set values [dict create trim_end $sentinel trim_vout $sentinel trim_vin $sentinel trim_common $sentinel]
        foreach line $reply {
            if {[regexp {^(?:\w+\.)?(trim_\w+) = (\S+)$} [string trim $line] -> key value]} {
                dict set values $key $value
            }
        }
        dict set values expected $expected
        dict set values count $count

        # Stop at an early end or a failed value
        set end [dict get $values trim_end]
        set common [dict get $values trim_common]
        if {![tester::number $end] || $end < $expected * (1.0 - 1e-9)
                || ![tester::number $common] || $common == $sentinel} {
            return $values
        }

        # Judge the span of the last few phase-2 ends
        set commons [lrange [linsert $commons end $common] end-[expr {$window - 1}] end]
        if {[llength $commons] == $window} {
            set span [expr {[tcl::mathfunc::max {*}$commons] - [tcl::mathfunc::min {*}$commons]}]
            if {$count >= $least && $span <= $settled_span} {
                return $values
            }
        }
    }
    error "$label: the output common mode still spanned [format %.4f [expr {1e3 * $span}]] mV\
           over the last $window phase-2 ends after $settle_limit cycles"
}

# Measure one code at both input points
proc trimbench::measure {name code run} {
    variable inputs
    variable pins
    variable warmup
    variable cycles
    upvar #0 trimbench::session_$name session
    set sentinel $tester::sentinel
    set label "$name reading of code $code, run $run"
    set reading [dict create code $code run $run end_time $sentinel expected_end_time $sentinel \
                     vout_a $sentinel vout_b $sentinel vin_a $sentinel vin_b $sentinel \
                     common_a $sentinel common_b $sentinel]
    set shortfall -1
    set counts {}

    # Set the code pins
    set commands {}
    foreach pin $pins bit [split [tester::bits $code] {}] {
        lappend commands "alter v$pin dc=[expr {$bit ? $session(vddd) : 0.0}]"
    }

    foreach input $inputs point {a b} {

        # Apply the input about the common mode and wait for the output to settle
        lappend commands "alter vsourcep dc=[expr {$input / 2.0}]" "alter vsourcen dc=[expr {-$input / 2.0}]"
        set least [expr {$session(started) ? $cycles : $warmup + $cycles}]
        set values [settle $name $label $least $commands]
        set commands {}
        lappend counts [dict get $values count]
        foreach {key field} [list trim_vout vout_$point trim_vin vin_$point trim_common common_$point] {
            dict set reading $field [dict get $values $key]
        }

        # Keep the worse end of the two points
        set end [dict get $values trim_end]
        set expected [dict get $values expected]
        if {![tester::number $end]} {
            set short Inf
        } elseif {$end < $expected * (1.0 - 1e-9)} {
            set short [expr {$expected - $end}]
        } else {
            set short 0.0
        }
        if {$short >= $shortfall} {
            set shortfall $short
            dict set reading end_time $end
            dict set reading expected_end_time $expected
        }
    }

    set gain ?
    catch {set gain [format %.6f [tester::gain $reading]]}
    set commons {}
    foreach point {a b} {
        set common [dict get $reading common_$point]
        if {[tester::number $common]} {
            set common [format %.6f $common]
        }
        lappend commons $common
    }
    say "$name code $code ([tester::bits $code]) run $run: gain $gain, output common mode [join $commons { and }] V\
         after [join $counts { and }] cycles, at [format %.4g [expr {[dict get $reading end_time] * 1e9}]] ns"
    return $reading
}

# Measure fixed codes through the tester checks
proc trimbench::hold {name codes} {
    set readings {}
    set run 0
    foreach code $codes {
        incr run
        lappend readings [tester::check [measure $name $code $run] $code $run $readings]
    }
    return $readings
}

proc trimbench::run {top} {
    global env
    variable inputs

    # Read the run's files
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)] || $env($key) eq {}} {
            error "$key is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header [slurp $env(SIGNOFF_HEADER) header]
    set netlist [slurp $env(SIGNOFF_NETLIST) netlist]
    slurp $top "top netlist"
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    say "corner $corner, header $env(SIGNOFF_HEADER): [summary $header]"
    set cells [lmap {- cell} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $netlist] {set cell}]
    set files [lmap {- file} [regexp -all -inline -nocase -line {^\.include\s+"?([^"\s]+)} $netlist] {file tail $file}]
    say "netlist $env(SIGNOFF_NETLIST): subcircuits [listing $cells], includes [listing $files]"
    set env(PDK) ihp-sg13g2
    say "start-up file [kit::spiceinit $folder]"

    # Write the typical header
    set typical [typical_header $header]
    set typical_path [file join $folder trim_typical_header.spice]
    set handle [open $typical_path w]
    puts -nonewline $handle $typical
    close $handle
    say "typical header $typical_path: [summary $typical]"

    # Search the code at typical
    set deck [file join $folder trim_typical.spice]
    write_deck $deck "shelgain trim search at typical" $typical_path $env(SIGNOFF_NETLIST) $top
    set limit [expr {int(ceil(log($tester::codes + 1) / log(2)))}]
    try {
        start typical $folder $deck $typical [expr {[llength $inputs] * $limit}]
        set result [tester::search [list trimbench::measure typical]]
    } finally {
        finish typical
    }
    set code [dict get $result code]
    say "typical code $code ([tester::bits $code]), gain [format %.6f [dict get $result gain]]"

    # Measure held and mid-scale codes at the corner
    # A header that is already typical would repeat the search's circuit, so its readings serve.
    set middle [expr {$tester::codes / 2}]
    set codes [lsort -unique -integer [list $code $middle]]
    if {[canonical $header] eq [canonical $typical]} {
        say "the corner is typical, so the search readings serve"
        set readings [dict get $result readings]
    } else {
        set deck [file join $folder trim_corner.spice]
        write_deck $deck "shelgain trim at $corner" $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top
        try {
            start corner $folder $deck $header [expr {[llength $inputs] * [llength $codes]}]
            set readings [hold corner $codes]
        } finally {
            finish corner
        }
    }
    set gains [dict create]
    set offsets [dict create]
    foreach reading $readings {
        dict set gains [dict get $reading code] [tester::gain $reading]
        dict set offsets [dict get $reading code] [tester::offset $reading]
    }
    foreach needed $codes {
        if {![dict exists $gains $needed]} {
            error "no reading of code $needed at $corner"
        }
    }

    # Print the figures
    puts "trim_code = $code"
    puts "gain_error_pct = [format %.6g [expr {abs([tester::gain_error_pct [dict get $gains $code]])}]]"
    puts "gain_error_untrimmed_pct = [format %.6g [expr {abs([tester::gain_error_pct [dict get $gains $middle]])}]]"
    puts "offset_mv = [format %.6g [expr {1e3 * [dict get $offsets $middle]}]]"
}

# Run with the top from the command line, spice/shelgain.spice by default
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set top [file join $root spice shelgain.spice]
    if {[llength $argv] > 0} {
        set top [lindex $argv 0]
    }
    if {[catch {trimbench::run $top} message]} {
        puts stderr "trim: failed: $message"
        exit 1
    }
}
