# Model agreement bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts spiceinit.tcl]

namespace eval modelbench {
    variable root $::root
    variable period 50e-9
    variable warmup 10
    variable full_scale 0.25
    variable change 5e-9
    variable edge 1e-9
    variable tone_cycles 60
    variable tone_spacing 1e-9
    variable replay_step 0.05e-9
    variable error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such (vector|command)|Unable to open|Could not find|unknown subckt|failed!}
}

proc modelbench::say {message} {
    puts "model: $message"
    flush stdout
}

# Levels a few cycles each, then one period of a slow sine
# Each entry is a number of cycles, a differential input and a trim code.
proc modelbench::stimulus {} {
    variable period
    variable warmup
    variable full_scale
    variable change
    variable edge
    variable tone_cycles
    variable tone_spacing
    variable replay_step
    set levels [list \
        $warmup 0.0 16 \
        6 $full_scale 16 6 -$full_scale 16 \
        6 $full_scale 0 6 -$full_scale 0 \
        6 $full_scale 31 6 -$full_scale 31 \
        4 0.0 16]

    # Steps in phase 1, 20 ns before the clk fall
    set inputs [list 0.0 0.0]
    set codes {}
    set cycle 0
    set value 0.0
    set code {}
    foreach {count level next} $levels {
        set moment [expr {$cycle * $period + ($cycle == 0 ? 0.0 : $change)}]
        if {$level != $value} {
            lappend inputs $moment $value [expr {$moment + $edge}] $level
            set value $level
        }
        if {$next ne $code} {
            lappend codes $moment $next
            set code $next
        }
        incr cycle $count
    }

    # Sine from zero at a clk rise, coherent with the clock
    set pi [expr {acos(-1.0)}]
    set start [expr {$cycle * $period}]
    set span [expr {$tone_cycles * $period}]
    set points [expr {int(round($span / $tone_spacing))}]
    lappend inputs $start 0.0
    for {set index 1} {$index <= $points} {incr index} {
        set offset [expr {$index * $tone_spacing}]
        lappend inputs [expr {$start + $offset}] [expr {$full_scale * sin(2.0 * $pi * $offset / $span)}]
    }
    incr cycle $tone_cycles

    # Raise run 2 ns into the first phase 1, where the core stimulus raises it
    set settings [dict create period $period cycles $cycle first [expr {$warmup + 1}] run 2e-9 step $replay_step]
    return [list $settings $inputs $codes]
}

# Stage deck: shelgain_core and clkgen playing the stimulus
proc modelbench::stage_deck {path corner header netlist stimulus} {
    variable root
    set stop [expr {[dict get $stimulus cycles] * [dict get $stimulus period]}]
    set text "* shelgain model bench, stage at $corner\n"
    foreach included [list $header $netlist [file join $root spice shelgain.spice]] {
        append text ".include \"[file normalize $included]\"\n"
    }
    append text "
.param period=[dict get $stimulus period]
.param edge=0.2n
.param duty=0.5
.include \"[file normalize [file join $root benches core_stimulus.spice]]\"

* Input and trim pins playing the stimulus
[model::spice_sources $stimulus]
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
set numdgt=12
save v(outp) v(outn)
tran 0.5n [format %.12g $stop]

* Read each phase-2 end 1 ns before the clk rise
shell rm -f stage_samples.txt
let k = [dict get $stimulus first]
while k <= [dict get $stimulus cycles]
  let tsample = k*[dict get $stimulus period] - 1e-9
  let positive = 9.99e9
  let negative = 9.99e9
  meas tran positive find v(outp) at=\$&tsample
  meas tran negative find v(outn) at=\$&tsample
  let vsample = positive - negative
  echo \$&tsample \$&vsample >> stage_samples.txt
  let k = k + 1
end
.endc
.end
"
    model::spit $path $text
}

# Block bench deck: the bench's own text after the header and netlist
# Each parameter given replaces the bench's own .param line of that name.
proc modelbench::block_deck {path title header netlist bench {parameters {}}} {
    set lines [lrange [split [model::slurp $bench bench] \n] 1 end]
    dict for {name value} $parameters {
        set position [lsearch -regexp $lines "^\\.param $name=\\S+\$"]
        if {$position < 0} {
            error "[file tail $bench] has no .param $name line"
        }
        lset lines $position ".param $name=$value"
    }
    set text "* $title\n"
    foreach included [list $header $netlist] {
        append text ".include \"[file normalize $included]\"\n"
    }
    append text [join $lines \n]
    if {![regexp -nocase -line {^\s*\.end\s*$} $text]} {
        append text "\n.end\n"
    }
    model::spit $path $text
}

# Start ngspice on a deck in the run folder, its output in a log
proc modelbench::start {folder deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b [file tail $deck] > [file tail $log] 2>@1] w]
    } finally {
        cd $here
    }
    return [list $channel $log]
}

# End a run that is no longer wanted
proc modelbench::stop {run} {
    set channel [lindex $run 0]
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
}

# Wait for ngspice and refuse a failed run
proc modelbench::finish {run what} {
    variable error_pattern
    lassign $run channel log
    set failed [catch {close $channel} message]
    set text [model::slurp $log "$what log"]
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line]} {
            error "$what failed: [string trim $line] (see [file tail $log])"
        }
    }
    if {$failed} {
        error "$what failed: $message (see [file tail $log])"
    }
    return $text
}

proc modelbench::run {} {
    global env
    variable root

    # Read the run's files
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)] || $env($key) eq {}} {
            error "$key is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set header [model::slurp $env(SIGNOFF_HEADER) header]
    set netlist [model::slurp $env(SIGNOFF_NETLIST) netlist]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    set cells [lmap {- cell} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $netlist] {set cell}]
    say "corner $corner, header $env(SIGNOFF_HEADER)"
    say "netlist $env(SIGNOFF_NETLIST): subcircuits [join $cells {, }]"
    set env(PDK) ihp-sg13g2
    say "start-up file [kit::spiceinit $folder]"

    # Write the stimulus once for both simulators
    lassign [stimulus] settings inputs codes
    set stimulus_path [file join $folder model_stimulus.txt]
    model::write_stimulus $stimulus_path $settings $inputs $codes \
        [list "shelgain model bench stimulus, written by benches/model.tcl" \
             "times in s, input in V differential, trim code as a number"]
    set stimulus [model::read_stimulus $stimulus_path]
    say "stimulus $stimulus_path: [dict get $stimulus cycles] cycles, compared from cycle [dict get $stimulus first]"

    # Start the stage, then run the block benches beside it
    set stage_deck [file join $folder model_stage.spice]
    stage_deck $stage_deck $corner $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stimulus
    file delete [file join $folder stage_samples.txt]
    set started [clock milliseconds]
    set stage [start $folder $stage_deck]
    say "stage started on $stage_deck"
    try {
        set ota_deck [file join $folder model_otaloop.spice]
        block_deck $ota_deck "shelgain OTA loop bench for the model at $corner" \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root benches otaloop.spice]
        set ota [model::figures [finish [start $folder $ota_deck] "the OTA bench"]]
        set ota_input [model::ota_input [model::slurp [file join $root benches otaloop.spice] "OTA bench"] $ota]
        say "OTA bench done, input capacitance [format %.4g $ota_input] fF a side from its feedback factor"

        set sampling_deck [file join $folder model_sampling.spice]
        block_deck $sampling_deck "shelgain sampling bench for the model at $corner" \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root benches sampling.spice] \
            [dict create otacap [format %.6gf $ota_input]]
        set sampling [model::figures [finish [start $folder $sampling_deck] "the sampling bench"]]
        say "sampling bench done"

        # Write the parameter file
        set capacitors [model::netlist_capacitors $netlist]
        set parameters [model::parameters $header $ota $sampling $capacitors]
        say "node X: [format %.4g [dict get $capacitors trim_node_ff]] fF of wire estimate in the netlist,\
             [format %.4g [dict get $parameters trim_node_ff]] fF from the sampling bench's gains at 00000 and 11111"
        set parameter_path [file join $folder model_params.txt]
        model::write_parameters $parameter_path $parameters [list \
            "shelgain model parameters at $corner, written by benches/model.tcl" \
            "from benches/otaloop.spice, benches/sampling.spice and the capacitors of the run's netlist" \
            "OTA input capacitance in the sampling bench [format %.6g $ota_input] fF a side, from the OTA bench" \
            "node X load from the sampling bench, the netlist's wire estimate being [format %.6g [dict get $capacitors trim_node_ff]] fF"]
        foreach name $model::names {
            say "parameter $name [format %.6g [dict get $parameters $name]]"
        }
    } on error {message options} {
        stop $stage
        return -options $options $message
    }

    # Wait for the stage
    finish $stage "the stage"
    say "stage done after [format %.0f [expr {([clock milliseconds] - $started) / 1e3}]] s"
    set stage_samples [model::read_samples [file join $folder stage_samples.txt]]
    set expected [expr {[dict get $stimulus cycles] - [dict get $stimulus first] + 1}]
    if {[llength $stage_samples] != $expected} {
        error "the stage gave [llength $stage_samples] samples, not $expected"
    }

    # Run the model on the same stimulus
    set program [file join $folder model.vvp]
    set sources [list [file join $root model shelgain.sv] [file join $root rtl seq.sv] [file join $root model replay.sv]]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set model_path [file join $folder model_samples.txt]
    file delete $model_path
    if {[catch {exec vvp -n $program +shelgain_params=$parameter_path +stimulus=$stimulus_path +samples=$model_path 2>@1} output]
            || [regexp -line {^(FATAL|ERROR)} $output]} {
        error "the model failed: $output"
    }
    set model_samples [model::read_samples $model_path]

    # Compare the settled outputs
    set worst [model::compare $stage_samples $model_samples]
    set cycle [expr {[dict get $stimulus first] + [dict get $worst index]}]
    say "[dict get $worst count] samples compared, largest difference\
         [format %.4f [expr {1e3 * [dict get $worst difference]}]] mV in cycle $cycle\
         (stage [format %.6f [dict get $worst stage]] V, model [format %.6f [dict get $worst model]] V)"
    puts "error_pct_fs = [format %.6g [dict get $worst error_pct_fs]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelbench::run} message]} {
        puts stderr "model: failed: $message"
        exit 1
    }
}
