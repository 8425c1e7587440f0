# Model tests

package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_model.[pid]]
file mkdir $scratch
source [file join $root scripts model.tcl]
source [file join $root scripts model_records.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Compare two case files
proc compare_cases {stage model} {
    model::compare [model::read_samples [case $stage]] [model::read_samples [case $model]]
}

# Pick the largest difference
test compare-last "0.6 mV in the last sample" -body {
    set worst [compare_cases samples_stage.txt samples_model_last.txt]
    list [near [dict get $worst error_pct_fs] 0.06 1e-9] [dict get $worst index] [dict get $worst count]
} -result {1 9 10}

test compare-larger-first "0.8 mV before 0.5 mV" -body {
    set worst [compare_cases samples_stage.txt samples_model_larger_first.txt]
    list [near [dict get $worst error_pct_fs] 0.08 1e-9] [dict get $worst index]
} -result {1 2}

test compare-larger-last "0.5 mV before 0.8 mV" -body {
    set worst [compare_cases samples_stage.txt samples_model_larger_last.txt]
    list [near [dict get $worst error_pct_fs] 0.08 1e-9] [dict get $worst index]
} -result {1 7}

test compare-same "a list against itself" -body {
    dict get [compare_cases samples_stage.txt samples_stage.txt] error_pct_fs
} -result 0.0

# Refuse lists that do not match
test compare-shifted "model samples one cycle late" -body {
    compare_cases samples_stage.txt samples_model_shifted.txt
} -returnCodes error -result {sample 1 is at 5.49e-7 s in the stage and at 5.99e-7 s in the model}

test compare-short "model without its last sample" -body {
    compare_cases samples_stage.txt samples_model_short.txt
} -returnCodes error -result {the stage gave 10 samples and the model 9}

test samples-garbled "garbled value" -body {
    model::read_samples [case samples_garbled.txt]
} -returnCodes error -result {samples_garbled.txt line 6 is garbled: "7.490000000000e-07 0.1x"}

test samples-sentinel "failed reading" -body {
    model::read_samples [case samples_sentinel.txt]
} -returnCodes error -result {samples_sentinel.txt line 8 holds the sentinel 9.99e+09, so its reading failed}

test samples-missing "missing samples" -body {
    model::read_samples [case samples_none.txt]
} -returnCodes error -match glob -result {the samples */samples_none.txt is missing or unreadable}

# Read parameter files
test parameters-good "known parameter file" -body {
    set values [model::read_parameters [case params_good.txt]]
    list [llength [dict keys $values]] [dict get $values ota_gain_db] [dict get $values trim_node_ff] \
        [dict get $values input_offset_v]
} -result {14 80.0 14.0 0.002}

test parameters-round-trip "written then read" -body {
    set values [model::read_parameters [case params_good.txt]]
    set path [file join $scratch round_trip.txt]
    model::write_parameters $path $values {"round trip"}
    expr {[model::read_parameters $path] eq $values}
} -result 1

foreach {name message} {
    missing {params_missing.txt gives no settling_tau_ns}
    repeated {params_repeated.txt line 14 repeats feedback_factor}
    unknown {params_unknown.txt line 9 names an unknown parameter settling_time_ns}
    garbled {params_garbled.txt line 7 gives sampling_delay_ns the garbled value 0.5n}
    words {params_words.txt line 3 has 3 words, not a name and a value}
} {
    test parameters-$name "$name parameter" -body {
        model::read_parameters [case params_$name.txt]
    } -returnCodes error -result $message
}

test parameters-no-file "no parameter file" -body {
    model::read_parameters [case params_none.txt]
} -returnCodes error -match glob -result {the parameter file */params_none.txt is missing or unreadable}

# Capacitors from a netlist
# A 10 um square is 151.6 fF, 2 um 6.32 fF, 1 um 1.66 fF, 5 um 38.3 fF and 6 um 54.96 fF.
set expected {sampling_cap_ff 303.2 feedback_cap_ff 151.6 trim_unit_ff 1.66 trim_bridge_ff 6.32
              trim_node_ff 4.0 cmfb_sense_ff 38.3 cmfb_refresh_ff 54.96}

proc capacitors_match {name} {
    set found [model::netlist_capacitors [model::slurp [case $name] netlist]]
    set wrong {}
    dict for {key value} $::expected {
        if {![near [dict get $found $key] $value 1e-9]} {
            lappend wrong $key [dict get $found $key]
        }
    }
    return $wrong
}

test capacitors-schematic "cmfb as a subcircuit" -body {
    capacitors_match cells_schematic.spice
} -result {}

test capacitors-extracted "cmfb flat in the OTA" -body {
    capacitors_match cells_extracted.spice
} -result {}

test capacitors-nonbinary "trim bit 3 of seven units" -body {
    capacitors_match cells_nonbinary.spice
} -returnCodes error -result {trim bit 3 holds 11.62 fF, not 8 units of 1.66 fF}

test capacitors-sides "unequal feedback capacitors" -body {
    capacitors_match cells_sides.spice
} -returnCodes error -result {feedback capacitors of the two sides: 151.6 and 166.68 fF, not one positive value}

test capacitors-sense "one sense capacitor" -body {
    capacitors_match cells_sense.spice
} -returnCodes error -result {the cmfb in cmfb has 1 sense and 2 refresh capacitors, not two of each}

# Parameters from bench figures
# With 10 fF on node X of the case netlist, each unit passes 6.32*1.66/67.78 fF.
proc gains {load} {
    set passed [expr {6.32 * 1.66 / (6.32 + 31 * 1.66 + $load)}]
    return [list gain_code0 [expr {303.2 / (151.6 - 31 * $passed)}] gain_code31 [expr {303.2 / (151.6 + 31 * $passed)}]]
}

proc known_parameters {sampling} {
    set capacitors [model::netlist_capacitors [model::slurp [case cells_schematic.spice] netlist]]
    set ota {dc_gain_db 80.0 crossover_mhz 100.0 feedback_factor 0.25 input_offset_mv 0.5}
    model::parameters ".param vdd=1.2\n" $ota $sampling $capacitors
}

test parameters-known "figures to parameters" -body {
    set values [known_parameters [dict merge {sampling_delay_ns 0.5 phase2_delay_ns 2.0} [gains 10.0]]]
    list [near [dict get $values settling_tau_ns] 1.591549431 1e-9] \
        [near [dict get $values input_offset_v] 5e-4 1e-15] \
        [near [dict get $values trim_node_ff] 10.0 1e-9] \
        [dict get $values vdda_v] [dict get $values sampling_delay_ns]
} -result {1 1 1 1.2 0.5}

test parameters-gain-order "gain rising with the code" -body {
    set swapped [gains 10.0]
    known_parameters [dict create sampling_delay_ns 0.5 phase2_delay_ns 2.0 \
                          gain_code0 [dict get $swapped gain_code31] gain_code31 [dict get $swapped gain_code0]]
} -returnCodes error -match glob -result {the sampling bench's gain does not fall from code 00000*}

test parameters-no-crossover "OTA bench without a crossover" -body {
    set capacitors [model::netlist_capacitors [model::slurp [case cells_schematic.spice] netlist]]
    model::parameters ".param vdd=1.2\n" {dc_gain_db 80.0} {} $capacitors
} -returnCodes error -result {the OTA bench printed no crossover_mhz}

# OTA input capacitance from the OTA bench
# The case's summing node holds 303.2 fF of C_S, 151.6 fF of C_F and 20 fF of wire.
test ota-input-known "feedback factor of 0.25" -body {
    set text [model::slurp [case otaloop_caps.spice] "OTA bench"]
    near [model::ota_input $text {feedback_factor 0.25}] 131.6 1e-9
} -result 1

test ota-input-negative "feedback factor of 0.4" -body {
    model::ota_input [model::slurp [case otaloop_caps.spice] "OTA bench"] {feedback_factor 0.4}
} -returnCodes error -result {the OTA bench's feedback factor of 0.4 leaves the OTA a negative input capacitance}

test figures-garbled "garbled figure" -body {
    model::figures "phase_margin_deg = 80.98\ndc_gain_db = 8O.9\n"
} -returnCodes error -result {the figure dc_gain_db is garbled ("8O.9")}

# Stage sources from the stimulus
test stimulus-sources "trim and input sources" -body {
    set stimulus [model::read_stimulus [case stimulus_known.txt]]
    set text [model::spice_sources $stimulus]
    list [regexp -line {^Vtrim4 trim4 0 PWL\(0 \{vddd\} 1.05e-07 \{vddd\} 1.052e-07 0 1.55e-07 0 1.552e-07 \{vddd\}\)$} $text] \
        [regexp -line {^Vtrim3 trim3 0 PWL\(0 0 1.55e-07 0 1.552e-07 \{vddd\} 3.05e-07 \{vddd\} 3.052e-07 0\)$} $text] \
        [regexp {Vsourcep sourcep cm PWL\(0 0.1\n\+ 1.05e-07 0.1\n\+ 1.06e-07 -0.1\n} $text] \
        [regexp {Vsourcen sourcen cm PWL\(0 -0.1\n\+ 1.05e-07 -0.1\n\+ 1.06e-07 0.1\n} $text]
} -result {1 1 1 1}

# Record arithmetic
test records-line "line through four points" -body {
    lassign [records::line_fit {0.0 1.0 2.0 3.0} {1.0 3.0 5.0 7.0}] gain offset
    list [near $gain 2.0 1e-12] [near $offset 1.0 1e-12]
} -result {1 1}

test records-inl "deviation of one point from the line" -body {
    set inl [records::nonlinearity {0.0 1.0 2.0 3.0} {1.0 3.0 5.002 7.0} 2.0 1.0]
    lmap value $inl expected {0.0 0.0 0.2 0.0} {near $value $expected 1e-9}
} -result {1 1 1 1}

test records-largest-first "larger deviation first" -body {
    records::largest {0.1 -0.3 0.2 0.0}
} -result {0.3 1}

test records-largest-last "larger deviation last" -body {
    records::largest {0.1 0.2 0.0 -0.3}
} -result {0.3 3}

test records-bins "sine of 0.5 V on bin 5 of 64, 0.1 V at DC" -body {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < 64} {incr index} {
        lappend values [expr {0.1 + 0.5 * sin(2.0 * $pi * 5 * $index / 64.0 + 0.3)}]
    }
    set powers [records::bin_powers $values]
    set others [expr {[tcl::mathop::+ {*}$powers] - [lindex $powers 0] - [lindex $powers 5]}]
    list [llength $powers] [near [lindex $powers 0] 0.01 1e-12] [near [lindex $powers 5] 0.125 1e-12] [expr {$others < 1e-20}]
} -result {33 1 1 1}

test records-gaussian "seeded noise repeats with its rms" -body {
    set first [records::gaussian 20000 1e-3]
    set second [records::gaussian 20000 1e-3]
    set rms [expr {sqrt([tcl::mathop::+ {*}[lmap value $first {expr {$value * $value}}]] / 20000.0)}]
    list [expr {$first eq $second}] [llength $first] [near $rms 1e-3 2e-5]
} -result {1 20000 1}

# The model in Icarus
proc compile_model {} {
    set program [file join $::scratch model.vvp]
    if {![file exists $program]} {
        set sources [lmap path {model/shelgain.sv rtl/seq.sv model/replay.sv} {file join $::root $path}]
        exec iverilog -g2012 -o $program {*}$sources 2>@1
    }
    return $program
}

proc run_model {parameters name} {
    set samples [file join $::scratch $name.txt]
    file delete $samples
    set failed [catch {exec vvp -n [compile_model] +shelgain_params=$parameters \
                           +stimulus=[case stimulus_known.txt] +samples=$samples 2>@1} output]
    foreach line [split [string trim $output] \n] {
        puts "  $line"
    }
    return [list $failed $output $samples]
}

# Output that the model's equations give for the known parameters
proc expected_output {held code} {
    set passed [expr {10.0 * 4.0 / (10.0 + 14.0 + 31 * 4.0)}]
    set weight 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr weight [expr {(($code >> $bit) & 1 ? 1 : -1) * (1 << $bit)}]
    }
    set ratio [expr {2000.0 / (1000.0 + $passed * $weight)}]
    set loop_gain [expr {1e4 * 0.25}]
    set settled [expr {($ratio * $held + 0.002 / 0.25) / (1.0 + 1.0 / $loop_gain)}]
    return [expr {$settled * (1.0 - exp(-(25.0 - 1.0 - 2.0) / 6.0))}]
}

test model-known "levels at three codes, a ramp and zero input" -body {
    lassign [run_model [case params_good.txt] known] failed output samples
    set held {0.2 -0.2 0.2 0.0235 0.0735 0.0 0.0}
    set codes {16 0 31 31 31 16 16}
    set wrong {}
    foreach sample [model::read_samples $samples] value $held code $codes cycle {2 3 4 5 6 7 8} {
        lassign $sample time output
        set expected [expected_output $value $code]
        if {![near $time [expr {$cycle * 50e-9 - 1e-9}] 1e-15] || ![near $output $expected 5e-6]} {
            lappend wrong "cycle $cycle: [format %.7f $output] V at $time s, [format %.7f $expected] V expected"
        }
    }
    list $failed $wrong
} -result {0 {}}

foreach {name message} {
    missing {*gives no settling_tau_ns*}
    repeated {*line 14 repeats feedback_factor*}
    unknown {*line 9 names an unknown parameter settling_time_ns*}
    garbled {*line 7 gives sampling_delay_ns the garbled value 0.5n*}
    words {*line 3 has 3 words, not a name and a value*}
    none {*cannot open the parameter file*}
} {
    test model-$name "model stops on a $name parameter file" -body {
        lassign [run_model [case params_$name.txt] $name] failed output samples
        list $failed [string match $message $output] [expr {[file exists $samples] && [file size $samples] > 0}]
    } -result {1 1 0}
}

# Report and exit
file delete -force $scratch
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    puts "test_model: $failed of $total tests failed"
    exit 1
}
puts "test_model: all $total tests passed"
