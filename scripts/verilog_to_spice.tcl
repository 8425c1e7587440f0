#!/usr/bin/env tclsh
# Gate netlist to SPICE
#
# Usage: tclsh scripts/verilog_to_spice.tcl ?netlist.v? ?out.spice?
# Defaults are build/seq/seq.v and build/seq/seq.spice.

proc fail {message} {
    puts stderr "verilog_to_spice: error: $message"
    exit 1
}

# Map a Verilog net to a SPICE node
proc node_name {net} {
    set net [string trim $net]
    if {[regexp {^\\(\S+)$} $net -> escaped]} {
        set net $escaped
    }
    if {[regexp {'} $net] || [regexp {^[0-9]} $net]} {
        fail "constant '$net' in the netlist, tie it through sg13g2_tiehi or sg13g2_tielo"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $net]} {
        fail "cannot map net '$net' to a SPICE node"
    }
    return [string map {[ _ ] {}} $net]
}

set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/seq/seq.v"}]
set output  [expr {$argc > 1 ? [lindex $argv 1] : "build/seq/seq.spice"}]
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cell_spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set supply_map {VDD vddd VSS vss}
puts "verilog_to_spice: reading $netlist"

# Read the pin order of every kit cell
if {[catch {open $cell_spice r} channel]} {
    fail "cannot read $cell_spice"
}
set cell_text [read $channel]
close $channel
foreach line [split [string map {"\n+" " "} $cell_text] "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set cell_pins($cell) [regexp -all -inline {\S+} $pins]
    }
}
puts "verilog_to_spice: [array size cell_pins] cells in $cell_spice"

# Strip comments and split into statements
if {[catch {open $netlist r} channel]} {
    fail "cannot read $netlist"
}
set text [read $channel]
close $channel
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text
set statements [split [string map {"\n" " " "\t" " "} $text] ";"]

# Collect ports, aliases and instances
set module ""
set ports {}
set instances {}
array set alias {}
foreach statement $statements {
    set statement [string trim $statement]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^endmodule\s+(.*)$} $statement -> statement]} {
        set statement [string trim $statement]
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name port_list]} {
        if {$module ne ""} {
            fail "more than one module in $netlist, flatten the design first"
        }
        set module $name
        foreach port [split $port_list ","] {
            lappend ports [node_name $port]
        }
    } elseif {[regexp {^(input|output|inout|wire)\s} $statement]} {
        continue
    } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $statement -> left right]} {
        set alias([node_name $left]) [node_name $right]
    } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
        lappend instances [list $cell $instance $connections]
    } else {
        fail "cannot parse statement '$statement'"
    }
}
if {$module eq ""} {
    fail "no module in $netlist"
}

# Resolve aliases onto one node each
proc resolve {node} {
    global alias ports
    set seen {}
    while {[info exists alias($node)]} {
        if {$node in $seen} {
            fail "assign loop at '$node'"
        }
        lappend seen $node
        set node $alias($node)
    }
    return $node
}
foreach {left right} [array get alias] {
    if {$left in $ports && [resolve $right] in $ports} {
        fail "assign joins ports '$left' and '$right', which SPICE cannot alias"
    }
}
proc node {net} {
    global alias ports
    set node [node_name $net]
    if {$node in $ports} {
        return $node
    }
    foreach {left right} [array get alias] {
        if {$left in $ports && [resolve $right] eq [resolve $node]} {
            return $left
        }
    }
    return [resolve $node]
}

# Write one X line per cell in the kit's pin order
set lines {}
set cell_count 0
foreach entry $instances {
    lassign $entry cell instance connections
    if {![info exists cell_pins($cell)]} {
        fail "cell '$cell' (instance $instance) is not in $cell_spice"
    }
    array unset pin_net
    foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        if {[string trim $net] eq ""} {
            fail "pin $pin of $instance ($cell) is left open"
        }
        set pin_net($pin) [node $net]
    }
    set nodes {}
    foreach pin $cell_pins($cell) {
        if {[dict exists $supply_map $pin]} {
            lappend nodes [dict get $supply_map $pin]
        } elseif {[info exists pin_net($pin)]} {
            lappend nodes $pin_net($pin)
            unset pin_net($pin)
        } else {
            fail "pin $pin of $instance ($cell) has no connection"
        }
    }
    if {[array size pin_net] > 0} {
        fail "pins [array names pin_net] of $instance ($cell) are not on the cell's .subckt line"
    }
    set name X[string map {[ _ ] {} \\ {}} $instance]
    lappend lines "$name [join $nodes " "] $cell"
    incr cell_count
}

# Write the subcircuit
set channel [open $output w]
puts $channel "* Generated by scripts/verilog_to_spice.tcl from $netlist, do not edit"
puts $channel ".subckt $module [join $ports " "] [dict values $supply_map]"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $module"
close $channel
puts "verilog_to_spice: wrote $cell_count cells to $output"
