# Long records through the model

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

namespace eval records {
    variable root $::root
    variable folder [file join $::root build model]
    variable corners {tt_1p20V_27C ss_1p08V_m40C ss_1p08V_125C ff_1p32V_m40C}
    variable period 50e-9
    variable warmup 4
    variable change 5e-9
    variable edge 1e-9
    variable full_scale 0.25
    variable full_scale_power 0.125
    variable middle_code 16
    variable transfer_points 501
    variable spectrum_length 4096
    variable spectrum_periods 401
    variable tone_spacing 1e-9
    variable trim_input 0.2
    variable seed 1
}

proc records::say {message} {
    puts "model records: $message"
    flush stdout
}

proc records::parameter_path {corner} {
    variable folder
    return [file join $folder params_$corner.txt]
}

# Run the model on a stimulus and return its samples
proc records::replay {name corner settings inputs codes} {
    variable root
    variable folder
    set parameters [parameter_path $corner]
    model::read_parameters $parameters
    set stimulus [file join $folder ${name}_stimulus.txt]
    set samples [file join $folder ${name}_samples.txt]
    model::write_stimulus $stimulus $settings $inputs $codes [list "shelgain model record $name, written by scripts/model_records.tcl"]
    set program [file join $folder model.vvp]
    set sources [lmap path {model/shelgain.sv rtl/seq.sv model/replay.sv} {file join $root $path}]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    file delete $samples
    if {[catch {exec vvp -n $program +shelgain_params=$parameters +stimulus=$stimulus +samples=$samples 2>@1} output]
            || [regexp -line {^(FATAL|ERROR)} $output]} {
        error "the model failed on $name: $output"
    }
    set result [model::read_samples $samples]
    set expected [expr {[dict get $settings cycles] - [dict get $settings first] + 1}]
    if {[llength $result] != $expected} {
        error "the model gave [llength $result] samples on $name, not $expected"
    }
    return $result
}

# Settings for a record whose samples start after the warm-up
proc records::settings {samples step} {
    variable period
    variable warmup
    return [dict create period $period cycles [expr {$warmup + $samples}] first [expr {$warmup + 1}] run 2e-9 step $step]
}

# One input level a cycle, stepped in phase 1
proc records::levels {values} {
    variable period
    variable warmup
    variable change
    variable edge
    set inputs [list 0.0 [lindex $values 0]]
    set cycle $warmup
    set previous [lindex $values 0]
    foreach value $values {
        if {$value != $previous} {
            set moment [expr {$cycle * $period + $change}]
            lappend inputs $moment $previous [expr {$moment + $edge}] $value
        }
        set previous $value
        incr cycle
    }
    lappend inputs [expr {$cycle * $period}] $previous
    return $inputs
}

proc records::header {corner} {
    return [list "parameters [file tail [parameter_path $corner]], written by benches/model.tcl at $corner\
                  from the block benches on the extracted OTA"]
}

# Least-squares straight line as its gain and offset
proc records::line_fit {inputs outputs} {
    set count [llength $inputs]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach input $inputs output $outputs {
        set sum_x [expr {$sum_x + $input}]
        set sum_y [expr {$sum_y + $output}]
        set sum_xx [expr {$sum_xx + $input * $input}]
        set sum_xy [expr {$sum_xy + $input * $output}]
    }
    set gain [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    return [list $gain [expr {($sum_y - $gain * $sum_x) / $count}]]
}

# Deviation from the line in % of 1 V
proc records::nonlinearity {inputs outputs gain offset} {
    lmap input $inputs output $outputs {expr {100.0 * ($output - $gain * $input - $offset) / 1.0}}
}

# Largest magnitude of a list and its index
proc records::largest {values} {
    set worst 0.0
    set where -1
    set index 0
    foreach value $values {
        if {$where < 0 || abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# Transfer curve over the input range, with its nonlinearity against the best straight line
proc records::transfer {corner} {
    variable folder
    variable full_scale
    variable transfer_points
    variable middle_code
    set values {}
    for {set index 0} {$index < $transfer_points} {incr index} {
        lappend values [expr {-$full_scale + 2.0 * $full_scale * $index / ($transfer_points - 1)}]
    }
    set samples [replay transfer_$corner $corner [settings $transfer_points 1e-9] [levels $values] [list 0.0 $middle_code]]

    # Fit the straight line and write the curve
    set outputs [lmap sample $samples {lindex $sample 1}]
    lassign [line_fit $values $outputs] gain offset
    set deviations [nonlinearity $values $outputs $gain $offset]
    lassign [largest $deviations] largest
    set lines [lmap input $values output $outputs inl $deviations {format "%.6f %.9f %.6e" $input $output $inl}]
    set path [file join $folder transfer_$corner.txt]
    set comments [list "shelgain transfer curve through the model at $corner, written by scripts/model_records.tcl" \
                      {*}[header $corner] \
                      "code $middle_code, [llength $values] inputs over the full scale, INL against the least-squares line in % of 1 V" \
                      "gain [format %.6f $gain], offset [format %.3e $offset] V, largest INL [format %.3e $largest] %" \
                      "input_v output_v inl_pct"]
    model::spit $path "[join [lmap line $comments {set line "# $line"}] \n]\n[join $lines \n]\n"
    say "$corner transfer: gain [format %.6f $gain], largest INL [format %.3e $largest] % of 1 V, in $path"
    return [dict create gain $gain offset $offset inl_pct $largest]
}

# Noise of the noise bench, as the rms of its dynamic range for a full-scale sine
proc records::noise_rms {corner log} {
    variable full_scale_power
    set figures [model::figures [model::slurp $log "noise bench log"]]
    set range [model::figure $figures dynamic_range_db "the noise bench at $corner"]
    return [list $range [expr {sqrt($full_scale_power * 10.0 ** (-$range / 10.0))}]]
}

# Gaussian samples from a fixed seed
proc records::gaussian {count sigma} {
    variable seed
    expr {srand($seed)}
    set values {}
    set pi [expr {acos(-1.0)}]
    while {[llength $values] < $count} {
        set first [expr {1.0 - rand()}]
        set second [expr {rand()}]
        set radius [expr {$sigma * sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(2.0 * $pi * $second)}] [expr {$radius * sin(2.0 * $pi * $second)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# Radix-2 transform of a real list, as interleaved real and imaginary parts
proc records::transform {values} {
    set count [llength $values]
    set bits [expr {int(round(log($count) / log(2)))}]
    if {(1 << $bits) != $count} {
        error "$count samples are not a power of two"
    }

    # Place the samples in bit-reversed order
    set data [lrepeat [expr {2 * $count}] 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset data [expr {2 * $reversed}] [lindex $values $index]
    }

    # Combine butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set angle [expr {-2.0 * $pi * $offset / $size}]
            set cosine [expr {cos($angle)}]
            set sine [expr {sin($angle)}]
            for {set start $offset} {$start < $count} {incr start $size} {
                set upper [expr {2 * $start}]
                set lower [expr {2 * ($start + $half)}]
                set lower_real [lindex $data $lower]
                set lower_imaginary [lindex $data [expr {$lower + 1}]]
                set real [expr {$cosine * $lower_real - $sine * $lower_imaginary}]
                set imaginary [expr {$sine * $lower_real + $cosine * $lower_imaginary}]
                set upper_real [lindex $data $upper]
                set upper_imaginary [lindex $data [expr {$upper + 1}]]
                lset data $lower [expr {$upper_real - $real}]
                lset data [expr {$lower + 1}] [expr {$upper_imaginary - $imaginary}]
                lset data $upper [expr {$upper_real + $real}]
                lset data [expr {$upper + 1}] [expr {$upper_imaginary + $imaginary}]
            }
        }
    }
    return $data
}

# One-sided power of each bin from DC to half the sample rate
# A sine of amplitude A that falls on one bin gives that bin A^2/2.
proc records::bin_powers {values} {
    set count [llength $values]
    set data [transform $values]
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real [lindex $data [expr {2 * $bin}]]
        set imaginary [lindex $data [expr {2 * $bin + 1}]]
        set power [expr {($real * $real + $imaginary * $imaginary) / double($count) ** 2}]
        if {$bin != 0 && $bin != $count / 2} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# Long coherent spectrum with the noise bench's noise added
proc records::spectrum {corner noise_log} {
    variable folder
    variable period
    variable warmup
    variable full_scale
    variable full_scale_power
    variable spectrum_length
    variable spectrum_periods
    variable tone_spacing
    variable middle_code
    variable seed

    # Play a full-scale sine that starts at zero on a clk rise
    set pi [expr {acos(-1.0)}]
    set start [expr {$warmup * $period}]
    set span [expr {$spectrum_length * $period}]
    set frequency [expr {$spectrum_periods / $span}]
    set inputs [list 0.0 0.0]
    set points [expr {int(round($span / $tone_spacing))}]
    for {set index 0} {$index <= $points} {incr index} {
        set offset [expr {$index * $tone_spacing}]
        lappend inputs [expr {$start + $offset}] [expr {$full_scale * sin(2.0 * $pi * $frequency * $offset)}]
    }
    set samples [replay spectrum_$corner $corner [settings $spectrum_length $tone_spacing] $inputs [list 0.0 $middle_code]]

    # Add the noise and transform
    lassign [noise_rms $corner $noise_log] range sigma
    set values [lmap sample $samples noise [gaussian $spectrum_length $sigma] {expr {[lindex $sample 1] + $noise}}]

    # Power of each bin against a full-scale sine
    set powers [bin_powers $values]
    set signal [lindex $powers $spectrum_periods]
    set rest [expr {[tcl::mathop::+ {*}[lrange $powers 1 end]] - $signal}]
    set lines {}
    set bin 0
    foreach power $powers {
        set level [expr {$power > 0.0 ? 10.0 * log10($power / $full_scale_power) : -400.0}]
        lappend lines [format "%.6f %.4f" [expr {$bin / $span}] $level]
        incr bin
    }
    set sndr [expr {10.0 * log10($signal / $rest)}]

    set path [file join $folder spectrum_$corner.txt]
    set comments [list "shelgain output spectrum through the model at $corner, written by scripts/model_records.tcl" \
                      {*}[header $corner] \
                      "$spectrum_length samples at 20 MS/s, code $middle_code, full-scale input at [format %.6f $frequency] Hz ($spectrum_periods periods)" \
                      "Gaussian noise of the noise bench's dynamic range ([format %.2f $range] dB) added with seed $seed" \
                      "sndr_db [format %.3f $sndr]" \
                      "noise_rms_v [format %.6e $sigma]" \
                      "signal_dbfs [format %.4f [expr {10.0 * log10($signal / $full_scale_power)}]]" \
                      "frequency_hz power_dbfs"]
    model::spit $path "[join [lmap line $comments {set line "# $line"}] \n]\n[join $lines \n]\n"
    say "$corner spectrum: SNDR [format %.2f $sndr] dB with [format %.1f [expr {1e6 * $sigma}]] uV rms of noise, in $path"
    return [dict create sndr_db $sndr noise_rms_v $sigma]
}

# Gain of every trim code from two DC inputs, at every corner
proc records::trim_gain {} {
    variable folder
    variable corners
    variable trim_input
    variable period
    variable warmup
    variable change
    set values {}
    set codes [list 0.0 0]
    for {set code 0} {$code < 32} {incr code} {
        lappend values $trim_input [expr {-$trim_input}]
        lappend codes [expr {($warmup + 2 * $code) * $period + $change}] $code
    }
    set gains [dict create]
    foreach corner $corners {
        set samples [replay trim_$corner $corner [settings [llength $values] 1e-9] [levels $values] $codes]
        for {set code 0} {$code < 32} {incr code} {
            set high [lindex $samples [expr {2 * $code}] 1]
            set low [lindex $samples [expr {2 * $code + 1}] 1]
            dict set gains $corner $code [expr {($high - $low) / (2.0 * $trim_input)}]
        }
        say "$corner trim: gain [format %.6f [dict get $gains $corner 0]] at 00000,\
             [format %.6f [dict get $gains $corner 16]] at 10000, [format %.6f [dict get $gains $corner 31]] at 11111"
    }
    set lines [list "# code [join $corners { }]"]
    for {set code 0} {$code < 32} {incr code} {
        lappend lines "$code [join [lmap corner $corners {format %.6f [dict get $gains $corner $code]}] { }]"
    }
    set path [file join $folder trim_gain.txt]
    model::spit $path "[join $lines \n]\n"
    say "trim gains in $path"
    return $gains
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    file mkdir $records::folder
    set command [lindex $argv 0]
    set failed [catch {
        switch -- $command {
            transfer {
                records::transfer [lindex $argv 1]
            }
            spectrum {
                records::spectrum [lindex $argv 1] [lindex $argv 2]
            }
            trim {
                records::trim_gain
            }
            default {
                error "usage: model_records.tcl transfer CORNER | spectrum CORNER NOISE_LOG | trim"
            }
        }
    } message]
    if {$failed} {
        puts stderr "model records: failed: $message"
        exit 1
    }
}
