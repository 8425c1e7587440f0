# Model parameters, stimulus and comparison

package require Tcl 8.6
package provide shelgain_model 1.0

namespace eval model {
    variable names {
        vdda_v ota_gain_db feedback_factor input_offset_v settling_tau_ns sampling_delay_ns
        phase2_delay_ns sampling_cap_ff feedback_cap_ff trim_unit_ff trim_bridge_ff trim_node_ff
        cmfb_sense_ff cmfb_refresh_ff
    }
    variable sentinel 9.99e9
    variable full_scale 1.0
    variable time_tolerance 1e-12
    variable area_ff 1.5
    variable perimeter_ff 0.04
}

proc model::number {value} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    return [expr {[regexp $pattern $value] && abs(double($value)) <= 1e300}]
}

proc model::slurp {path what} {
    if {![file readable $path]} {
        error "the $what $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc model::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read a SPICE value with its scale suffix
proc model::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $lower -> mantissa suffix]} {
        error "\"$text\" is not a SPICE value"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne {}} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Name = value figures printed by a bench
proc model::figures {text} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {![number $value]} {
            error "the figure $name is garbled (\"$value\")"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc model::figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    return [dict get $figures $name]
}

# Split a netlist into its subcircuits, each a list of instance lines
# Lines outside every subcircuit go under the name top.
proc model::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set blocks [dict create top {}]
    set current top
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set blocks $current {}
        } elseif {$keyword eq ".ends"} {
            set current top
        } elseif {[llength $words] > 0 && ![string match {[*$]*} $keyword]} {
            dict lappend blocks $current $words
        }
    }
    return $blocks
}

# Capacitors of one kind in a subcircuit, each as its two nodes and fF
proc model::capacitors {blocks cell kind} {
    variable area_ff
    variable perimeter_ff
    if {![dict exists $blocks $cell]} {
        error "the netlist holds no subcircuit $cell"
    }
    set found {}
    foreach words [dict get $blocks $cell] {
        set position [lsearch -exact [string tolower $words] $kind]
        if {$position != 3} {
            continue
        }
        set nodes [string tolower [lrange $words 1 2]]
        set parameters [dict create m 1]
        foreach word [lrange $words 4 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "$cell: [lindex $words 0] has the unreadable parameter \"$word\""
            }
            dict set parameters [string tolower $key] [spice_value $value]
        }
        if {$kind eq "cap_cmim"} {
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "$cell: [lindex $words 0] gives no $key"
                }
            }
            set width [expr {[dict get $parameters w] * 1e6}]
            set length [expr {[dict get $parameters l] * 1e6}]
            set value [expr {[dict get $parameters m] * ($area_ff * $width * $length + $perimeter_ff * 2.0 * ($width + $length))}]
        } else {
            if {![dict exists $parameters c]} {
                error "$cell: [lindex $words 0] gives no C"
            }
            set value [expr {[dict get $parameters m] * [dict get $parameters c] * 1e15}]
        }
        lappend found [list $nodes $value]
    }
    return $found
}

# Total of the capacitors between two nodes, in either order
proc model::between {found first second} {
    set total 0.0
    foreach capacitor $found {
        lassign $capacitor nodes value
        if {[lsort $nodes] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc model::same {first second what} {
    if {$first <= 0.0 || abs($first - $second) > 1e-9 * abs($first)} {
        error "$what: [format %.6g $first] and [format %.6g $second] fF, not one positive value"
    }
    return $first
}

# Capacitors of the network, trim array and cmfb from a netlist
proc model::netlist_capacitors {text} {
    set blocks [subcircuits $text]

    # Sampling and feedback capacitors of both sides
    set network [capacitors $blocks network cap_cmim]
    set sampling [same [between $network sump plp] [between $network sumn pln] "sampling capacitors of the two sides"]
    set feedback [same [between $network sump outp] [between $network sumn outn] "feedback capacitors of the two sides"]

    # Bridge, units and the wire load of X
    set trim [capacitors $blocks trim cap_cmim]
    set bridge [between $trim sum x]
    if {$bridge <= 0.0} {
        error "the trim array has no bridge capacitor from sum to x"
    }
    set unit [between $trim x plate0]
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [between $trim x plate$bit]
        if {$unit <= 0.0 || abs($weight - (1 << $bit) * $unit) > 1e-9 * $weight} {
            error "trim bit $bit holds [format %.6g $weight] fF, not [expr {1 << $bit}] units of [format %.6g $unit] fF"
        }
    }
    set node [between [capacitors $blocks trim cparasitic] x vss]

    # Sense and refresh capacitors of the cmfb, a subcircuit of the schematic or flat in the extracted OTA
    set cell [expr {[dict exists $blocks cmfb] ? "cmfb" : "ota"}]
    set sense {}
    set refresh {}
    foreach capacitor [capacitors $blocks $cell cap_cmim] {
        lassign $capacitor nodes value
        if {"vctl" in $nodes} {
            lappend sense $value
        } elseif {[regexp {^(\w+_)?[ab][pn]$} [lindex $nodes 0]] && [regexp {^(\w+_)?[ab][pn]$} [lindex $nodes 1]]} {
            lappend refresh $value
        }
    }
    if {[llength $sense] != 2 || [llength $refresh] != 2} {
        error "the cmfb in $cell has [llength $sense] sense and [llength $refresh] refresh capacitors, not two of each"
    }

    return [dict create sampling_cap_ff $sampling feedback_cap_ff $feedback trim_unit_ff $unit \
                trim_bridge_ff $bridge trim_node_ff $node \
                cmfb_sense_ff [same {*}$sense "cmfb sense capacitors"] \
                cmfb_refresh_ff [same {*}$refresh "cmfb refresh capacitors"]]
}

# OTA input capacitance of one side from the OTA bench's feedback factor
# The bench's summing node holds its own C_S, C_F and wire load beside the OTA,
# with the plates shorted, so the rest of the node's capacitance is the OTA's.
proc model::ota_input {text figures} {
    set blocks [subcircuits $text]
    set found [concat [capacitors $blocks top cap_cmim] [capacitors $blocks top cparasitic]]
    set sampling [between $found sump plp]
    set feedback [between $found sump outp]
    set wire [between $found sump 0]
    set factor [figure $figures feedback_factor "the OTA bench"]
    if {$sampling <= 0.0 || $feedback <= 0.0 || $factor <= 0.0} {
        error "the OTA bench gives C_S [format %.6g $sampling] fF, C_F [format %.6g $feedback] fF and a feedback factor of $factor"
    }
    set input [expr {$feedback / $factor - $sampling - $feedback - $wire}]
    if {$input < 0.0} {
        error "the OTA bench's feedback factor of $factor leaves the OTA a negative input capacitance"
    }
    return $input
}

# Load of node X from the gains of the sampling bench at codes 00000 and 11111
# The netlist's wire estimate leaves out the junctions of the X reset switch, which
# the bench's transistors hold. Between the two codes the feedback capacitance
# changes by 62 units, each passed to the summing node through the bridge.
proc model::trim_node {capacitors sampling} {
    set low [figure $sampling gain_code0 "the sampling bench"]
    set high [figure $sampling gain_code31 "the sampling bench"]
    if {$low <= $high || $high <= 0.0} {
        error "the sampling bench's gain does not fall from code 00000 ($low) to 11111 ($high)"
    }
    dict with capacitors {
        set passed [expr {$sampling_cap_ff * (1.0 / $high - 1.0 / $low) / 62.0}]
        set load [expr {$trim_bridge_ff * $trim_unit_ff / $passed - $trim_bridge_ff - 31.0 * $trim_unit_ff}]
    }
    if {$load < 0.0} {
        error "the sampling bench's trim step of [format %.4g $passed] fF a unit leaves node X a negative load"
    }
    return $load
}

# Parameters from the block benches, the netlist and the header
# The settling time constant is that of one pole at the loop's crossover.
proc model::parameters {header ota sampling capacitors} {
    set pi [expr {acos(-1.0)}]
    if {![regexp -nocase -line {^\.param.*\mvdd\s*=\s*([-+0-9.eE]+)} $header -> vdda] || ![number $vdda]} {
        error "the header sets no .param vdd"
    }
    set crossover [figure $ota crossover_mhz "the OTA bench"]
    if {$crossover <= 0.0} {
        error "the OTA bench printed a crossover of $crossover MHz"
    }
    set values [dict create \
        vdda_v [expr {double($vdda)}] \
        ota_gain_db [figure $ota dc_gain_db "the OTA bench"] \
        feedback_factor [figure $ota feedback_factor "the OTA bench"] \
        input_offset_v [expr {1e-3 * [figure $ota input_offset_mv "the OTA bench"]}] \
        settling_tau_ns [expr {1e3 / (2.0 * $pi * $crossover)}] \
        sampling_delay_ns [figure $sampling sampling_delay_ns "the sampling bench"] \
        phase2_delay_ns [figure $sampling phase2_delay_ns "the sampling bench"]]
    set values [dict merge $values $capacitors]
    dict set values trim_node_ff [trim_node $capacitors $sampling]
    return $values
}

proc model::write_parameters {path values comments} {
    variable names
    set text {}
    foreach comment $comments {
        append text "# $comment\n"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for the parameter $name"
        }
        append text "$name [format %.9g [dict get $values $name]]\n"
    }
    spit $path $text
}

# Read a parameter file under the model's own rules
proc model::read_parameters {path} {
    variable names
    set name [file tail $path]
    set values [dict create]
    set count 0
    foreach line [split [slurp $path "parameter file"] \n] {
        incr count
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2} {
            error "$name line $count has [llength $words] words, not a name and a value"
        }
        lassign $words key value
        if {$key ni $names} {
            error "$name line $count names an unknown parameter $key"
        }
        if {[dict exists $values $key]} {
            error "$name line $count repeats $key"
        }
        if {![number $value]} {
            error "$name line $count gives $key the garbled value $value"
        }
        dict set values $key [expr {double($value)}]
    }
    foreach key $names {
        if {![dict exists $values $key]} {
            error "$name gives no $key"
        }
    }
    return $values
}

# Stimulus
# Input breakpoints are differential volts, joined linearly in both simulators.
proc model::write_stimulus {path settings inputs codes comments} {
    set text {}
    foreach comment $comments {
        append text "# $comment\n"
    }
    foreach key {period cycles first run step} {
        append text "$key [format %.12g [dict get $settings $key]]\n"
    }
    foreach {time value} $inputs {
        append text "input [format %.12g $time] [format %.12g $value]\n"
    }
    foreach {time code} $codes {
        append text "code [format %.12g $time] $code\n"
    }
    spit $path $text
}

proc model::read_stimulus {path} {
    set name [file tail $path]
    set stimulus [dict create inputs {} codes {}]
    set count 0
    foreach line [split [slurp $path stimulus] \n] {
        incr count
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        set key [lindex $words 0]
        foreach word [lrange $words 1 end] {
            if {![number $word]} {
                error "$name line $count is garbled: \"$line\""
            }
        }
        switch -- $key {
            period - cycles - first - run - step {
                if {[llength $words] != 2} {
                    error "$name line $count: $key takes one value"
                }
                dict set stimulus $key [lindex $words 1]
            }
            input - code {
                if {[llength $words] != 3} {
                    error "$name line $count: $key takes a time and a value"
                }
                dict lappend stimulus ${key}s {*}[lrange $words 1 2]
            }
            default {
                error "$name line $count: unknown entry $key"
            }
        }
    }
    foreach key {period cycles first run step} {
        if {![dict exists $stimulus $key]} {
            error "$name gives no $key"
        }
    }
    if {[llength [dict get $stimulus inputs]] < 2 || [llength [dict get $stimulus codes]] < 2} {
        error "$name gives no input or no code"
    }
    return $stimulus
}

# Stage sources that play the stimulus
proc model::spice_sources {stimulus} {
    set text {}
    foreach {side sign} {p 0.5 n -0.5} {
        append text "Vsource$side source$side cm PWL("
        set points {}
        foreach {time value} [dict get $stimulus inputs] {
            lappend points "[format %.12g $time] [format %.12g [expr {$sign * $value}]]"
        }
        append text [join $points "\n+ "] ")\n"
    }
    set edge 0.2e-9
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set previous {}
        set points {}
        foreach {time code} [dict get $stimulus codes] {
            set level [expr {($code >> $bit) & 1 ? "{vddd}" : "0"}]
            if {$previous eq {}} {
                lappend points "[format %.12g $time] $level"
            } elseif {$level ne $previous} {
                lappend points "[format %.12g $time] $previous" "[format %.12g [expr {$time + $edge}]] $level"
            }
            set previous $level
        }
        if {[llength $points] == 1} {
            append text "Vtrim$bit trim$bit 0 $previous\n"
        } else {
            append text "Vtrim$bit trim$bit 0 PWL([join $points { }])\n"
        }
    }
    return $text
}

# Samples of the differential output, a time and a value a line
proc model::read_samples {path} {
    variable sentinel
    set name [file tail $path]
    set samples {}
    set count 0
    foreach line [split [slurp $path samples] \n] {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match #* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 2 || ![number [lindex $words 0]] || ![number [lindex $words 1]]} {
            error "$name line $count is garbled: \"$line\""
        }
        lassign $words time value
        if {abs($value) >= $sentinel} {
            error "$name line $count holds the sentinel $value, so its reading failed"
        }
        lappend samples [list [expr {double($time)}] [expr {double($value)}]]
    }
    if {[llength $samples] == 0} {
        error "$name holds no sample"
    }
    return $samples
}

# Largest difference of two sample lists taken at the same times
proc model::compare {stage model} {
    variable time_tolerance
    variable full_scale
    if {[llength $stage] != [llength $model]} {
        error "the stage gave [llength $stage] samples and the model [llength $model]"
    }
    set worst [dict create difference -1.0]
    set index 0
    foreach pair $stage other $model {
        lassign $pair time stage_value
        lassign $other model_time model_value
        if {abs($time - $model_time) > $time_tolerance} {
            error "sample [expr {$index + 1}] is at $time s in the stage and at $model_time s in the model"
        }
        set difference [expr {abs($model_value - $stage_value)}]
        if {$difference > [dict get $worst difference]} {
            set worst [dict create difference $difference index $index time $time stage $stage_value model $model_value]
        }
        incr index
    }
    dict set worst error_pct_fs [expr {100.0 * [dict get $worst difference] / $full_scale}]
    dict set worst count $index
    return $worst
}
