#!/usr/bin/env tclsh
# Datasheet tables and plots

package require Tcl 8.6
package require json
package require csv
package require sha256

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set usage "usage: tclsh scripts/datasheet.tcl ?--run DIR? ?--ota DIR? ?--commit HASH? ?--ota-commit HASH?\
           ?--step DIR --step-run TEXT? ?--model DIR? ?--model-run TEXT? ?--datasheet FILE? ?OUTPUT ...?\
           \nOUTPUT is one of tables, gain_error, settling, trim, spectrum, model (all by default)"
set all_outputs {tables gain_error settling trim spectrum model}
set slow_corner ss_1p08V_m40C

proc say {message} {
    puts "datasheet: $message"
    flush stdout
}

# Plots drawn so far, renamed into place only when everything has been read
set drawn {}

proc fail {message} {
    foreach {temporary final} $::drawn {
        file delete -force $temporary
    }
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path what} {
    if {![file readable $path]} {
        fail "the $what $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc number {value} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    return [expr {[regexp $pattern $value] && abs(double($value)) <= 1e300}]
}

# Three significant digits, no exponent
proc figure {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return 0
    }
    if {$magnitude >= 100} {
        return [format %.0f $value]
    }
    set decimals [expr {2 - int(floor(log10($magnitude)))}]
    return [format %.${decimals}f $value]
}

# Options and outputs
set options [dict create run build/signoff/shelgain ota build/signoff/ota commit HEAD ota-commit {} \
                 step {} step-run {} model build/model model-run {} datasheet doc/datasheet.md]
set outputs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {[string match --* $word]} {
        set key [string range $word 2 end]
        if {![dict exists $options $key] || $index + 1 >= [llength $argv]} {
            fail "bad option $word\n$usage"
        }
        dict set options $key [lindex $argv [incr index]]
    } elseif {$word in $all_outputs} {
        lappend outputs $word
    } else {
        fail "unknown output $word\n$usage"
    }
}
if {[llength $outputs] == 0} {
    set outputs $all_outputs
}
set run [dict get $options run]
set ota [dict get $options ota]
set commit [dict get $options commit]
set ota_commit [dict get $options ota-commit]
set step [dict get $options step]
set step_run [dict get $options step-run]
set model [dict get $options model]
set model_run [dict get $options model-run]
set datasheet [dict get $options datasheet]
if {$ota_commit eq {}} {
    set ota_commit $commit
}
if {($step eq {}) != ($step_run eq {})} {
    fail "--step and --step-run go together: the folder of a step run and the command and commit that made it"
}

# Minimal TOML reader
# Reads the subset that the configurations use: tables, arrays of tables, strings,
# numbers, booleans, arrays and inline tables, one key a line.
namespace eval toml {}

proc toml::value {text} {
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> string rest]} {
            error "unterminated string"
        }
        return [list [subst -nocommands -novariables $string] $rest]
    }
    if {$first eq "\["} {
        set items {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\]"} {
            lassign [value $text] item text
            lappend items $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\]"} {
                error "bad array"
            }
        }
        return [list $items [string range $text 1 end]]
    }
    if {$first eq "\{"} {
        set table [dict create]
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\}"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                error "bad inline table"
            }
            lassign [value $text] item text
            dict set table $key $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\}"} {
                error "bad inline table"
            }
        }
        return [list $table [string range $text 1 end]]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+0-9.eE_]+)(.*)$} $text -> word rest] && [number [string map {_ {}} $word]]} {
        return [list [string map {_ {}} $word] $rest]
    }
    error "unreadable value"
}

# Sections of one file as a commit holds it: {kind name fields} with kind "" for the top
proc toml::read {commit path} {
    if {[catch {exec git show $commit:$path} text]} {
        ::fail "commit $commit holds no $path"
    }
    set sections [list [list {} {} [dict create]]]
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $line -> name]} {
            lappend sections [list array $name [dict create]]
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.-]+)\]$} $line -> name]} {
            lappend sections [list table $name [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key text]} {
            ::fail "$path line $count is not read: \"$line\""
        }
        if {[catch {value $text} result]} {
            ::fail "$path line $count: $result in \"$line\""
        }
        lassign $result item rest
        set rest [string trim $rest]
        if {$rest ne {} && [string index $rest 0] ne "#"} {
            ::fail "$path line $count has more after its value: \"$line\""
        }
        lassign [lindex $sections end] kind name fields
        dict set fields $key $item
        lset sections end [list $kind $name $fields]
    }
    return $sections
}

# Configuration with its includes: spec rows, corners, cells
proc read_configuration {commit path} {
    set result [dict create rows {} corners {} processes [dict create] cells [dict create] benches {}]
    set sections [toml::read $commit $path]
    set top [lindex $sections 0 2]
    if {[dict exists $top include]} {
        set result [read_configuration $commit [dict get $top include]]
    }
    foreach section [lrange $sections 1 end] {
        lassign $section kind name fields
        if {$kind ne "array"} {
            continue
        }
        switch -- $name {
            spec {
                dict set fields file $path
                dict lappend result rows $fields
            }
            corner {
                dict lappend result corners [dict get $fields name]
                dict set result processes [dict get $fields name] [dict get $fields process]
            }
            cell {
                dict set result cells [dict get $fields name] $fields
            }
            bench {
                dict lappend result benches [dict get $fields name]
            }
        }
    }
    return $result
}

# Git commit of a run
proc resolve_commit {name} {
    if {[catch {exec git rev-parse --verify --short=7 "$name^{commit}"} hash]} {
        fail "$name is not a commit of this repository"
    }
    return $hash
}

proc blob_hash {commit path} {
    set handle [open [list |git show $commit:$path 2>@1]]
    fconfigure $handle -translation binary
    set data [read $handle]
    if {[catch {close $handle}]} {
        return {}
    }
    return [sha2::sha256 -hex -- $data]
}

# Refuse a run whose tracked inputs differ from the commit named for it
proc check_inputs {report commit label} {
    set checked 0
    dict for {path hash} [dict get $report inputs] {
        if {[string match build/* $path]} {
            continue
        }
        set own [blob_hash $commit $path]
        if {$own eq {}} {
            fail "the $label run read $path, which commit $commit does not hold, so the run was not made at $commit"
        }
        if {$own ne $hash} {
            fail "the $label run read a $path that differs from commit $commit, so the run was not made at $commit"
        }
        incr checked
    }
    say "the $label run's $checked tracked inputs match commit $commit"
}

proc read_report {folder} {
    set path [file join $folder report.json]
    if {[catch {json::json2dict [slurp $path report]} report]} {
        fail "$path is garbled: $report"
    }
    foreach key {name verdict inputs checks} {
        if {![dict exists $report $key]} {
            fail "$path has no $key"
        }
    }
    return $report
}

# Figures of values.csv by row
proc read_values {folder} {
    set path [file join $folder spec values.csv]
    set lines [split [string trim [slurp $path values]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with row,where,value,unit,netlist"
    }
    set values [dict create]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path line $count has [llength $fields] fields, not 5: \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![number $value]} {
            fail "$path line $count: the value of $row is garbled (\"$value\")"
        }
        dict lappend values $row [dict create where $where value $value unit $unit netlist $netlist]
    }
    say "read $path: [dict size $values] rows"
    return $values
}

# Status of each row from signoff's own table, which follows the configuration's order
proc read_statuses {folder rows} {
    set path [file join $folder spec table.md]
    set lines {}
    foreach line [split [slurp $path table] \n] {
        if {[string match "|*" $line]} {
            lappend lines $line
        }
    }
    set lines [lrange $lines 2 end]
    if {[llength $lines] != [llength $rows]} {
        fail "$path has [llength $lines] rows and the configuration [llength $rows], so they cannot be matched"
    }
    set statuses [dict create]
    foreach line $lines row $rows {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
        if {[lindex $cells 0] ne $about} {
            fail "$path row \"[lindex $cells 0]\" stands where the configuration has [dict get $row name]"
        }
        dict set statuses [dict get $row name] [lindex $cells end]
    }
    return $statuses
}

proc read_pending {} {
    set items {}
    set count 0
    foreach line [split [slurp signoff/pending "pending list"] \n] {
        incr count
        if {[string trim $line] eq {} || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "signoff/pending line $count has no reason: \"$line\""
        }
        lappend items $key [string trim $reason]
    }
    return $items
}

# Limit in words
proc limit_text {row} {
    set parts {}
    if {[dict exists $row min] && [dict exists $row max]} {
        set parts [list "[dict get $row min] to [dict get $row max]"]
    } elseif {[dict exists $row min]} {
        set parts [list "at least [dict get $row min]"]
    } elseif {[dict exists $row max]} {
        set parts [list "at most [dict get $row max]"]
    }
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    if {$stretch && $parts eq {}} {
        return reported
    }
    if {$stretch} {
        return "stretch, [lindex $parts 0]"
    }
    return [lindex $parts 0]
}

proc condition_word {key value} {
    switch -- $key {
        temp {return "$value C"}
        vdd {return "vdda $value V"}
        default {return "$key $value"}
    }
}

# Row name with its fixed conditions and samples
proc row_label {row} {
    set label "`[dict get $row name]`"
    set words {}
    if {[dict exists $row at]} {
        dict for {key value} [dict get $row at] {
            if {[llength $value] == 1} {
                lappend words [condition_word $key $value]
            } else {
                lappend words "[condition_word $key [join $value { and }]]"
            }
        }
    }
    if {$words ne {}} {
        append label " at [join $words {, }]"
    }
    if {[dict exists $row samples]} {
        append label ", [dict get $row samples] samples"
    }
    return $label
}

# Corners that a row visits, samples at typical only
proc visits {row corner} {
    if {[dict exists $row corners]} {
        return [expr {$corner in [dict get $row corners]}]
    }
    if {[dict exists $row samples]} {
        return [expr {$corner eq $::typical_corner}]
    }
    return 1
}

# Figures of one row at one corner
proc corner_cell {row entries corner} {
    if {![visits $row $corner]} {
        return -
    }
    set listed {}
    set samples {}
    foreach entry $entries {
        set words [split [dict get $entry where]]
        if {[lindex $words 0] ne $corner} {
            continue
        }
        set qualifiers {}
        set sample 0
        foreach word [lrange $words 1 end] {
            if {$word eq "sample" || [string is integer -strict $word]} {
                set sample 1
            } elseif {[regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                if {[dict exists $row at $key] && [llength [dict get $row at $key]] > 1} {
                    lappend qualifiers [condition_word $key $value]
                }
            } else {
                fail "values.csv: [dict get $row name] has an unread place \"[dict get $entry where]\""
            }
        }
        if {$sample} {
            lappend samples [dict get $entry value]
        } elseif {$qualifiers ne {}} {
            lappend listed "[figure [dict get $entry value]] ([join $qualifiers {, }])"
        } else {
            lappend listed [figure [dict get $entry value]]
        }
    }
    if {$samples ne {}} {
        set low [tcl::mathfunc::min {*}$samples]
        set high [tcl::mathfunc::max {*}$samples]
        lappend listed "[figure $low] to [figure $high] ([llength $samples] samples)"
    }
    if {$listed eq {}} {
        return "no value"
    }
    return [join $listed ", "]
}

proc netlist_label {row run extracted entries} {
    set figure [dict get $row figure]
    set expected [expr {$run eq "OTA" ? "layout" : "schematic"}]

    # Commands with no corners run on what the configuration names, not on a netlist
    if {[string match logic.* $figure] || [string match flow.* $figure]} {
        set expected configured
    }
    foreach entry $entries {
        if {[dict get $entry netlist] ne $expected} {
            fail "values.csv: [dict get $row name] was simulated on the [dict get $entry netlist], where $expected is expected"
        }
    }
    if {$run eq "OTA"} {
        return extracted
    }
    switch -glob -- $figure {
        model.* {return "model against transistors"}
        logic.failures {return "model and seq, logic bench"}
        logic.* {return "seq in Icarus"}
        flow.* {return "seq through the flow"}
        clkgen_edges.* {return "transistors, clkgen schematic"}
    }
    return [expr {$extracted ? "transistors, OTA extracted" : "transistors, schematics"}]
}

# Status in words, with the pending list and the report's own text
proc status_text {row table_status report pending benches} {
    set name [dict get $row name]
    set stretch [expr {[string first (stretch) $table_status] >= 0}]
    regsub { \(stretch\)} $table_status {} word
    regsub { on the [a-z ]+$} $word {} word
    set listed [expr {[dict exists $pending [dict get $report name]:spec:$name]}]
    set text {}
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            if {[dict get $item name] eq $name} {
                set text [dict get $item text]
            }
        }
    }
    switch -- $word {
        met {
            return [expr {$stretch ? "stretch, met" : "met"}]
        }
        missed {
            if {$stretch} {
                return "stretch, missed"
            }
            return [expr {$listed ? "missed, open" : "missed"}]
        }
        measured {
            return reported
        }
        "not measured" {
            if {[lindex [split [dict get $row figure] .] 0] ni $benches} {
                return "not run in this run"
            }
            if {[regexp {^(\d+) of (\d+) runs gave no value} $text -> missing total]} {
                return "no value from $missing of $total runs[expr {$listed ? {, open} : {}}]"
            }
            return "no value[expr {$listed ? {, open} : {}}]"
        }
    }
    fail "[dict get $report name]: row $name has the unread status \"$table_status\""
}

# One markdown table of rows
proc row_table {rows corners values statuses reports pending extracted benches} {
    set header "| Row | Limit | Unit | [join $corners { | }] | Netlist | Run | Status |"
    set rule "|[string repeat ---| [expr {[llength $corners] + 6}]]"
    set lines [list $header $rule]
    foreach item $rows {
        lassign $item run row
        set name [dict get $row name]
        set entries [expr {[dict exists $values $run $name] ? [dict get $values $run $name] : {}}]
        set cells [list [row_label $row] [limit_text $row] [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]]
        set status [status_text $row [dict get $statuses $run $name] [dict get $reports $run] $pending [dict get $benches $run]]
        foreach corner $corners {
            if {$status eq "not run in this run" && [visits $row $corner]} {
                lappend cells "not run"
            } else {
                lappend cells [corner_cell $row $entries $corner]
            }
        }
        lappend cells [netlist_label $row $run [dict get $extracted $run] $entries] $run $status
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Replace the text between one pair of markers
proc replace_block {text name block} {
    set begin "<!-- begin $name, generated by scripts/datasheet.tcl -->"
    set end "<!-- end $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < 0 || $last < $first} {
        fail "the datasheet has no markers \"$begin\" and \"$end\" in that order"
    }
    if {[string first $begin $text [expr {$first + 1}]] >= 0 || [string first $end $text [expr {$last + 1}]] >= 0} {
        fail "the datasheet has the markers of $name twice"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n[string trim $block]\n$tail"
}

# Numeric columns of a data file, # lines kept apart
proc read_columns {path what columns} {
    set rows {}
    set comments {}
    set count 0
    foreach line [split [slurp $path $what] \n] {
        incr count
        set trimmed [string trim $line]
        if {$trimmed eq {}} {
            continue
        }
        if {[string index $trimmed 0] eq "#"} {
            lappend comments [string trim [string range $trimmed 1 end]]
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        if {[llength $words] != $columns} {
            fail "$path line $count has [llength $words] fields, not $columns: \"$trimmed\""
        }
        foreach word $words {
            if {![number $word]} {
                fail "$path line $count is garbled: \"$trimmed\""
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] data lines, too few to draw"
    }
    return [list $rows $comments]
}

proc comment_value {path comments key} {
    foreach comment $comments {
        if {[regexp "^$key\\s+(\\S+)$" $comment -> value]} {
            if {![number $value]} {
                fail "$path: $key is garbled (\"$value\")"
            }
            return $value
        }
    }
    fail "$path has no comment line \"# $key N\""
}

# One printed figure of a bench log
proc log_value {path pattern what} {
    if {![regexp -line $pattern [slurp $path log] -> value] || ![number $value]} {
        fail "$path prints no $what"
    }
    return $value
}

proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

# Run gnuplot on data blocks, settings and one of the plot scripts
proc draw {png script numbers strings blocks} {
    set temporary $png.new
    file delete -force $temporary
    lappend ::drawn $temporary $png
    set text "output = \"$temporary\"\n"
    dict for {key value} $numbers {
        append text "$key = $value\n"
    }
    dict for {key value} $strings {
        append text "$key = \"$value\"\n"
    }
    append text $blocks "load \"scripts/datasheet/$script\"\n"
    if {[catch {exec gnuplot << $text} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $temporary] || [file size $temporary] == 0} {
        fail "gnuplot wrote no $png"
    }
    say "drew $png, [file size $temporary] bytes"
}

proc bits {code} {
    return [format %05b $code]
}

proc caption_run {command commit} {
    return "`$command` of commit $commit"
}

# Read the runs
set commit [resolve_commit $commit]
set ota_commit [resolve_commit $ota_commit]
set configurations [dict create stage signoff/shelgain.toml OTA signoff/ota.toml]
set folders [dict create stage $run OTA $ota]
set commits [dict create stage $commit OTA $ota_commit]
set reports [dict create]
set values [dict create]
set statuses [dict create]
set extracted [dict create]
set rows [dict create]
set benches [dict create]
foreach label {stage OTA} {
    set folder [dict get $folders $label]
    set configuration [read_configuration [dict get $commits $label] [dict get $configurations $label]]
    set report [read_report $folder]
    set expected [file rootname [file tail [dict get $configurations $label]]]
    if {[dict get $report name] ne $expected} {
        fail "$folder/report.json is a run of [dict get $report name], not of $expected"
    }
    say "read $folder/report.json: SIGNOFF [dict get $report verdict]"
    check_inputs $report [dict get $commits $label] $label
    dict set reports $label $report
    dict set rows $label [dict get $configuration rows]
    dict set benches $label [dict get $configuration benches]
    dict set values $label [read_values $folder]
    dict set statuses $label [read_statuses $folder [dict get $configuration rows]]
    if {$label eq "stage"} {
        set corners [dict get $configuration corners]
        set typical_corner {}
        dict for {corner process} [dict get $configuration processes] {
            if {$process eq "tt" && $typical_corner eq {}} {
                set typical_corner $corner
            }
        }
        if {$typical_corner eq {}} {
            fail "the stage configuration has no typical corner"
        }
    } elseif {[dict get $configuration corners] ne $corners} {
        fail "the OTA's corners ([dict get $configuration corners]) are not the stage's ($corners)"
    }

    # The OTA is extracted when the run read the extracted netlist that its cell names
    set used 0
    if {[dict exists $configuration cells ota extracted]} {
        set used [dict exists $report inputs [dict get $configuration cells ota extracted]]
    }
    dict set extracted $label $used
}
foreach corner [list $slow_corner $typical_corner] {
    if {$corner ni $corners} {
        fail "the configuration has no corner $corner"
    }
}
set stage_run [caption_run "signoff run signoff/shelgain.toml" $commit]
set ota_run [caption_run "signoff run signoff/ota.toml" $ota_commit]
set datasheet_text [slurp $datasheet datasheet]

if {"tables" in $outputs} {
    say "writing the tables"
    set pending [read_pending]

    # Locked rows first, then the project's own
    set locked {}
    set own {}
    foreach label {stage OTA} {
        foreach row [dict get $rows $label] {
            if {[string match *.limits.toml [dict get $row file]]} {
                lappend locked [list $label $row]
            } else {
                lappend own [list $label $row]
            }
        }
    }

    set text "This table is generated by `tclsh scripts/datasheet.tcl` from the runs below and must not be edited by hand."
    append text " Each run's tracked inputs were compared with its commit before the table was written.\n\n"
    append text "| Run | Command | Commit | Verdict |\n|---|---|---|---|\n"
    foreach label {stage OTA} {
        set configuration [dict get $configurations $label]
        append text "| $label | `signoff run $configuration` | [dict get $commits $label] | SIGNOFF [dict get $reports $label verdict] |\n"
    }
    append text "\n[row_table $locked $corners $values $statuses $reports $pending $extracted $benches]\n"
    set datasheet_text [replace_block $datasheet_text results $text]

    set text "This table is generated with the one above, from the same stage run ([dict get $commits stage]).\n\n"
    append text [row_table $own $corners $values $statuses $reports $pending $extracted $benches]\n
    set datasheet_text [replace_block $datasheet_text design $text]

    # Noise of each phase from the noise bench's logs
    set text "This table is generated by `tclsh scripts/datasheet.tcl` from the noise bench's logs of $stage_run.\n\n"
    append text "| Corner at 125 C | Phase 1 (1e-8 V2) | Phase 2 (1e-8 V2) | Phase 1 share (%) | Total (uV rms) | Dynamic range (dB) |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach entry [dict get $values stage dynamic_range] {
        set where [dict get $entry where]
        set log [file join $run spec noise [string map {" " _ = _} $where] run.log]
        set first [log_value $log {^phase 1 noise (\S+) e-8 V2} "phase 1 noise"]
        set second [log_value $log {phase 2 noise (\S+) e-8 V2} "phase 2 noise"]
        set share [log_value $log {^phase1_share_pct = (\S+)} "phase 1 share"]
        set range [log_value $log {^dynamic_range_db = (\S+)} "dynamic range"]
        if {abs($range - [dict get $entry value]) > 1e-3} {
            fail "$log prints $range dB where values.csv has [dict get $entry value] dB, so it is not from the same run"
        }
        set total [expr {1e6 * sqrt(1e-8 * ($first + $second))}]
        append text "| [lindex [split $where] 0] | [figure $first] | [figure $second] | [figure $share] | [figure $total] | [figure $range] |\n"
    }
    set datasheet_text [replace_block $datasheet_text noise $text]

    # Layout checks of the OTA run
    set text "This table is generated by `tclsh scripts/datasheet.tcl` from $ota_run.\n\n"
    append text "| Check | Cell | Status | Result |\n|---|---|---|---|\n"
    foreach check {drc lvs pex} {
        if {![dict exists $reports OTA checks $check items] || [llength [dict get $reports OTA checks $check items]] == 0} {
            fail "$ota/report.json has no $check check"
        }
        foreach item [dict get $reports OTA checks $check items] {
            append text "| [string toupper $check] | [dict get $item name] | [dict get $item status] | [dict get $item text] |\n"
        }
    }
    set datasheet_text [replace_block $datasheet_text layout $text]

    # Open items as the pending list gives them
    set text "This list is generated by `tclsh scripts/datasheet.tcl` from signoff/pending.\n\n| Item | Reason |\n|---|---|\n"
    foreach {key reason} $pending {
        append text "| `$key` | [string map {| \\|} $reason] |\n"
    }
    set datasheet_text [replace_block $datasheet_text open $text]
}

if {"gain_error" in $outputs} {
    say "drawing the gain error over the corners"
    set data {}
    set held {}
    foreach corner $corners {
        set figures {}
        foreach name {gain_error_untrimmed gain_error} {
            set found {}
            foreach entry [dict get $values stage $name] {
                if {[dict get $entry where] eq $corner} {
                    set found [dict get $entry value]
                }
            }
            if {$found eq {}} {
                fail "values.csv has no $name at $corner"
            }
            lappend figures $found
        }
        lappend data [list $corner {*}$figures]
        set log [file join $run spec trim $corner command.log]
        set code [log_value $log {^trim_code = (\d+)$} "trim code"]
        if {$held ne {} && $code != $held} {
            fail "$log holds code $code where another corner holds $held"
        }
        set held $code
    }
    set limit {}
    foreach row [dict get $rows stage] {
        if {[dict get $row name] eq "gain_error"} {
            set limit [dict get $row max]
        }
    }
    set largest [tcl::mathfunc::max {*}[concat {*}[lmap item $data {lrange $item 1 2}]]]
    set top [expr {1.25 * max($limit, $largest)}]
    draw [file join [file dirname $datasheet] gain_error.png] gain_error.gp \
        [dict create limit $limit top $top] [dict create middle [bits 16] held [bits $held]] [datablock gain $data]
    set text "!\[Gain error magnitude at each corner before and after trim\](gain_error.png)\n\n"
    append text "Gain error magnitude at each corner with the mid-scale code [bits 16] and with code [bits $held],"
    append text " which the tester found at $typical_corner, held. Transistors, OTA extracted, from $stage_run."
    append text " Drawn by `tclsh scripts/datasheet.tcl`."
    set datasheet_text [replace_block $datasheet_text gain_error_plot $text]
}

if {"settling" in $outputs} {
    say "drawing the settling at $slow_corner"
    if {$step eq {}} {
        set step [file join $run spec step $slow_corner]
        set step_run $stage_run
    }
    set deck [slurp [file join $step run.sp] "step deck"]
    if {![regexp -line {^\.param period=(\S+)n$} $deck -> period] || ![number $period]} {
        fail "$step/run.sp sets no period in ns"
    }
    if {![regexp -line {^meas tran afterp find v\(outp\) at=(\S+)$} $deck -> readtime] || ![number $readtime]} {
        fail "$step/run.sp reads no phase-2 end"
    }
    set readtime [expr {$readtime * 1e9}]
    set log [file join $step run.log]
    foreach name {settledp settledn settledbeforep settledbeforen} {
        set $name [log_value $log "^$name\\s+=\\s+(\\S+)$" $name]
    }
    set settled [expr {$settledp - $settledn}]
    set size [expr {$settled - ($settledbeforep - $settledbeforen)}]
    set printed [log_value $log {^settling_error_pct = (\S+)$} "settling error"]
    lassign [read_columns [file join $step step_waveform.txt] "step waveform" 4] wave
    set samples {}
    set errors {}
    set before {}
    set after {}
    foreach row $wave {
        lassign $row time output - early
        set time [expr {$time * 1e9}]
        lappend samples [list $time $output $early]
        if {$time >= $readtime - $period / 2.0 && $time < $readtime} {
            lappend errors [list $time [expr {max(100.0 * abs($output - $settled) / abs($size), 1e-4)}]]
            set before [list $time $output]
        } elseif {$time >= $readtime && $after eq {}} {
            set after [list $time $output]
        }
    }
    if {[llength $errors] < 10 || $after eq {}} {
        fail "$step/step_waveform.txt does not cover phase 2 up to $readtime ns"
    }

    # Read the output where the bench reads it, which must give the printed error
    lassign $before time0 output0
    lassign $after time1 output1
    set output [expr {$output0 + ($output1 - $output0) * ($readtime - $time0) / ($time1 - $time0)}]
    set reading [expr {100.0 * abs($output - $settled) / abs($size)}]
    if {abs($reading - $printed) > 0.02 * $printed + 1e-4} {
        fail "the waveform gives [figure $reading]% at $readtime ns where the bench printed $printed%"
    }
    lappend errors [list $readtime $reading]
    set limit {}
    foreach row [dict get $rows stage] {
        if {[dict get $row name] eq "settling"} {
            set limit [dict get $row max]
        }
    }
    set first [lindex $samples 0 0]
    set final [lindex $samples end 0]
    draw [file join [file dirname $datasheet] settling.png] settling.gp \
        [dict create first $first last $final limit $limit reading $printed readtime $readtime] \
        [dict create title "1 V output step at $slow_corner, 20 MS/s"] \
        "[datablock wave $samples][datablock error $errors][datablock read [list [list $readtime $printed]]]"
    set text "!\[Output step and its settling at $slow_corner\](settling.png)\n\n"
    append text "Differential output around a 1 V step at $slow_corner (top, with p1e) and its distance from the same"
    append text " step with the clock ten times slower (bottom). Transistors, OTA extracted, from $step_run."
    append text " Drawn by `tclsh scripts/datasheet.tcl`."
    set datasheet_text [replace_block $datasheet_text settling_plot $text]
}

# Model outputs name the command that wrote them
if {[llength [lsearch -all -inline -regexp $outputs {^(trim|spectrum|model)$}]] > 0 && $model_run eq {}} {
    fail "the model's plots and table need --model-run, the command and commit that wrote $model"
}

if {"trim" in $outputs} {
    say "drawing the gain over the trim codes"
    set path [file join $model trim_gain.txt]
    lassign [read_columns $path "model's trim file" [expr {[llength $corners] + 1}]] table comments
    if {[lsearch -exact $comments "code $corners"] < 0} {
        fail "$path has no comment line \"# code $corners\""
    }
    if {[llength $table] != 32} {
        fail "$path gives [llength $table] codes, not 32"
    }
    set code 0
    foreach row $table {
        if {[lindex $row 0] != $code} {
            fail "$path gives code [lindex $row 0] where code $code belongs"
        }
        incr code
    }

    # Rebuild each code's gain from the array bench's steps about mid-scale
    set log [file join $run spec array $typical_corner run.log]
    set text [slurp $log "array log"]
    if {![regexp -line {^gain (\S+) at 00000 and (\S+) at 10000 and (\S+) at 11111$} $text -> low middle high]} {
        fail "$log prints no gains at 00000, 10000 and 11111"
    }
    set steps [dict create]
    foreach {- code step} [regexp -all -inline -line {^codes (\d+) to \d+: step (\S+) % at 100 kHz} $text] {
        dict set steps $code $step
    }
    if {[dict size $steps] != 31} {
        fail "$log prints [dict size $steps] steps, not 31"
    }
    set gains [dict create 16 $middle]
    for {set code 15} {$code >= 0} {incr code -1} {
        dict set gains $code [expr {[dict get $gains [expr {$code + 1}]] + [dict get $steps $code] * $middle / 100.0}]
    }
    for {set code 17} {$code <= 31} {incr code} {
        dict set gains $code [expr {[dict get $gains [expr {$code - 1}]] - [dict get $steps [expr {$code - 1}]] * $middle / 100.0}]
    }
    foreach {code printed} [list 0 $low 31 $high] {
        if {abs([dict get $gains $code] - $printed) > 1e-4 * $printed} {
            fail "$log: the steps give [dict get $gains $code] at code $code where it prints $printed"
        }
    }
    set array {}
    for {set code 0} {$code <= 31} {incr code} {
        lappend array [list $code [dict get $gains $code]]
    }

    # Tester readings at typical
    set log [file join $run spec trim $typical_corner command.log]
    set readings {}
    foreach {- code gain} [regexp -all -inline -line {^trim: typical code (\d+) \(\d+\) run \d+: gain (\S+),} [slurp $log "trim log"]] {
        lappend readings [list $code $gain]
    }
    set held [log_value $log {^trim_code = (\d+)$} "trim code"]
    if {[llength $readings] == 0} {
        fail "$log holds no readings of the typical search"
    }
    draw [file join [file dirname $datasheet] trim_gain.png] trim_gain.gp [dict create held $held] [dict create corners $corners heldbits [bits $held]] \
        "[datablock model $table][datablock array $array][datablock readings $readings]"
    set text "!\[Gain over the trim codes\](trim_gain.png)\n\n"
    append text "Gain over the 32 trim codes from the real-number model at each corner ($path, written by $model_run),"
    append text " with the transistor gain that the array bench reads from .ac in the frozen amplifying phase and the"
    append text " tester's readings, both at $typical_corner (transistors, OTA extracted, from $stage_run)."
    append text " Drawn by `tclsh scripts/datasheet.tcl`."
    set datasheet_text [replace_block $datasheet_text trim_plot $text]
}

if {"spectrum" in $outputs} {
    say "drawing the model's spectrum at $typical_corner"
    set path [file join $model spectrum_$typical_corner.txt]
    lassign [read_columns $path "model's spectrum" 2] spectrum comments
    set sndr [comment_value $path $comments sndr_db]
    set noise [comment_value $path $comments noise_rms_v]
    draw [file join [file dirname $datasheet] model_spectrum.png] model_spectrum.gp \
        [dict create sndr $sndr noise $noise] [dict create title "Output spectrum of the model at $typical_corner"] \
        [datablock spectrum $spectrum]
    set text "!\[Output spectrum of the model at $typical_corner\](model_spectrum.png)\n\n"
    append text "Output spectrum of the real-number model at $typical_corner ($path, written by $model_run),"
    append text " with an SNDR of [figure $sndr] dB. Drawn by `tclsh scripts/datasheet.tcl`."
    set datasheet_text [replace_block $datasheet_text spectrum_plot $text]
}

if {"model" in $outputs} {
    say "writing the model's table"
    set text "This table is generated by `tclsh scripts/datasheet.tcl` from the files in $model, written by $model_run.\n\n"
    append text "| Corner | SNDR (dB) | Output noise (uV rms) | Largest INL (%) |\n|---|---|---|---|\n"
    foreach corner $corners {
        set path [file join $model spectrum_$corner.txt]
        lassign [read_columns $path "model's spectrum" 2] - comments
        set sndr [comment_value $path $comments sndr_db]
        set noise [comment_value $path $comments noise_rms_v]
        lassign [read_columns [file join $model transfer_$corner.txt] "model's transfer curve" 3] transfer
        set inl [tcl::mathfunc::max {*}[lmap row $transfer {expr {abs([lindex $row 2])}}]]
        append text "| $corner | [figure $sndr] | [figure [expr {1e6 * $noise}]] | [format %.1e $inl] |\n"
    }
    set datasheet_text [replace_block $datasheet_text model $text]
}

# Write the datasheet and its plots
set temporary $datasheet.new
set handle [open $temporary w]
puts -nonewline $handle $datasheet_text
close $handle
lappend drawn $temporary $datasheet
foreach {temporary final} $drawn {
    file rename -force $temporary $final
}
say "wrote $datasheet and [expr {[llength $drawn] / 2 - 1}] plots ([join $outputs {, }])"
