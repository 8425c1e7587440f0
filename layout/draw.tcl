# Drawing procs for the OTA layout

# Snap a coordinate in microns to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Name the first other net in shapes that comes within 0.3 um of a box
proc clash {shapes net x1 y1 x2 y2} {
    foreach other $shapes {
        lassign $other name a1 b1 a2 b2
        if {$name ne $net && $x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            return $name
        }
    }
    return {}
}

# Record a Metal3 piece of a net, so that lanes can drop vias on it
proc piece {net x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    set name [clash $::pieces $net $x1 $y1 $x2 $y2]
    if {$name ne ""} {
        error "metal3 of $net meets $name near [snap $x1] [snap $y1]"
    }
    lappend ::pieces [list $net $x1 $y1 $x2 $y2]
    rect m3 $x1 $y1 $x2 $y2
}

# Place a generated device at the corner of its box that anchor names (sw, nw, se, ne)
proc place {name device x y anchor args} {
    # Place far off first, since Magic drops a copy that lands on another one on its way
    box [snap [expr {$x + 2000}]]um [snap $y]um [snap [expr {$x + 2000}]]um [snap $y]um
    magic::gencell sg13g2::$device $name {*}$args
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    if {[string match n* $anchor]} {move s [snap [expr {$y2 - $y1}]]um}
    move w [snap [expr {[string match *e $anchor] ? 2000 + $x2 - $x1 : 2000}]]um
    select clear
    set ::dev($name) [instance list abutment $name]
}

# Place a transistor unit with its ring
proc mos {name type w l nf x y {anchor sw}} {
    place $name sg13_lv_$type $x $y $anchor w $w l $l nf $nf guard 1 conn_gates 1 \
        viagate 100 viasrc 70 viadrn 70

    # Work the stripes out from the box, since a one-finger unit has no stripe labels. They lie at a
    # pitch of l + 0.38 um about the centre, and the upper gate strip 0.22 um above the fingers.
    lassign $::dev($name) x1 y1 x2 y2
    set pitch [expr {$l + 0.38}]
    set x0 [expr {($x1 + $x2 - $nf * $pitch) / 2}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [list [expr {$i % 2 ? "S" : "D"}]$i [expr {$x0 + $i * $pitch}]]
    }
    set sy [expr {($y1 + $y2) / 2}]
    set ::gate($name) [expr {$sy + $w / 2.0 + 0.22}]
    set ::stripes($name) $stripes
    set ::middle($name) $sy
    set ::reach($name) [expr {0.35 * $w - 0.06}]
    set ::width($name) $w
}

proc edge {name side} {
    lassign $::dev($name) x1 y1 x2 y2
    switch $side {w {return $x1} e {return $x2} s {return $y1} n {return $y2}}
}

proc centre {name} {expr {([edge $name w] + [edge $name e]) / 2}}

# Heights just inside the upper and lower straps, for labels
proc upper {name} {expr {$::middle($name) + $::reach($name) - 0.2}}
proc lower {name} {expr {$::middle($name) - $::reach($name) + 0.2}}

# Strap the drains (D) or sources (S) of a unit on Metal3, at the top (n) or bottom (s) of the stripes
proc bar {name role side net {left {}} {right {}}} {
    set reach $::reach($name)
    set thick [expr {min(1.0, $reach - 0.2)}]
    set middle $::middle($name)
    if {$side eq "n"} {
        set y2 [expr {$middle + $reach}]
        set y1 [expr {$y2 - $thick}]
    } else {
        set y1 [expr {$middle - $reach}]
        set y2 [expr {$y1 + $thick}]
    }
    set xs {}
    foreach stripe $::stripes($name) {
        lassign $stripe label x
        lappend xs $x
        if {[string index $label 0] eq $role} {
            rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        }
    }
    if {$left eq ""} {set left [expr {[lindex $xs 0] - 0.1}]}
    if {$right eq ""} {set right [expr {[lindex $xs end] + 0.1}]}
    piece $net $left $y1 $right $y2
    return [list $y1 $y2]
}

# Carry the gate strip sideways on Metal2 to x, and up to Metal3 there
proc gate {name x net} {
    set y $::gate($name)
    set first [lindex $::stripes($name) 0 1]
    set last [lindex $::stripes($name) end 1]
    if {$x < $first} {
        rect m2 [expr {$x - 0.3}] [expr {$y - 0.15}] $first [expr {$y + 0.15}]
    } else {
        rect m2 $last [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    piece $net [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
}

# Tie the ring of a unit from its w or e side to a Metal3 pad at height y
proc ring {name side y net} {
    set x [edge $name $side]
    set out [expr {$side eq "w" ? -1 : 1}]
    set x1 [expr {$x - 0.08 * $out}]
    set x2 [expr {$x + 0.9 * $out}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set v1 [expr {$x + 0.3 * $out}]
    set v2 [expr {$x + 0.9 * $out}]
    rect via1 $v1 [expr {$y - 0.25}] $v2 [expr {$y + 0.25}]
    rect via2 $v1 [expr {$y - 0.25}] $v2 [expr {$y + 0.25}]
    piece $net $v1 [expr {$y - 0.3}] $v2 [expr {$y + 0.3}]
}

# Run a vertical Metal4 lane at x, joining every piece of the net that it crosses between bottom and top
proc lane {net x {width 1.0} {bottom -1e9} {top 1e9}} {
    set x1 [expr {$x - $width / 2}]
    set x2 [expr {$x + $width / 2}]
    set low {}
    set high {}
    foreach piece $::pieces {
        lassign $piece name a1 b1 a2 b2
        if {$name ne $net || $a1 > $x1 || $a2 < $x2 || $b1 < $bottom || $b2 > $top} continue
        rect via3 $x1 $b1 $x2 $b2
        if {$low eq "" || $b1 < $low} {set low $b1}
        if {$high eq "" || $b2 > $high} {set high $b2}
    }
    if {$low eq ""} {error "lane of $net at [snap $x] crosses none of its metal3"}
    set name [clash $::lanes $net $x1 $low $x2 $high]
    if {$name ne ""} {
        error "metal4 lane of $net meets $name at [snap $x]"
    }
    lappend ::lanes [list $net $x1 $low $x2 $high]
    rect m4 $x1 $low $x2 $high
}

# Label a port on the metal under the box centre
proc pin {name layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# Lift the whole gate strip of a unit to a Metal3 piece
proc lift {name net {left {}} {right {}}} {
    set y $::gate($name)
    set first [lindex $::stripes($name) 0 1]
    set last [lindex $::stripes($name) end 1]
    rect via2 [expr {$first + 0.15}] [expr {$y - 0.1}] [expr {$last - 0.15}] [expr {$y + 0.1}]
    if {$left eq ""} {set left [expr {$first - 0.1}]}
    if {$right eq ""} {set right [expr {$last + 0.1}]}
    piece $net $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# Strap the stripe of a one-finger unit to a Metal3 pad at its middle
proc tap {name index net} {
    set x [lindex $::stripes($name) $index 1]
    set y $::middle($name)
    set half [expr {min(0.3, $::width($name) / 2.0 - 0.2)}]
    rect m2 [expr {$x - 0.15}] [expr {$y - $half - 0.05}] [expr {$x + 0.15}] [expr {$y + $half + 0.05}]
    rect via2 [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    piece $net [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
}

# Carry the gate of a one-finger unit on Metal2 from its upper (n) or lower (s) strip to a Metal3 row at y
proc jog {name side y} {
    set x [expr {([edge $name w] + [edge $name e]) / 2}]
    set strip [expr {$side eq "n" ? $::gate($name) : 2 * $::middle($name) - $::gate($name)}]
    rect m2 [expr {$x - 0.15}] $strip [expr {$x + 0.15}] $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Stack vias from a Metal3 piece up to Metal5, and on to TopMetal1 when top is set
proc stack {net x y {top 0}} {
    set x1 [expr {$x - 0.5}]
    set y1 [expr {$y - 0.5}]
    set x2 [expr {$x + 0.5}]
    set y2 [expr {$y + 0.5}]
    foreach other $::lanes {
        lassign $other name a1 b1 a2 b2
        if {$name ne $net && $x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            error "via stack of $net meets the lane of $name at [snap $x]"
        }
    }
    lappend ::lanes [list $net $x1 $y1 $x2 $y2]
    piece $net $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2
    if {$top} {
        rect via5 $x1 $y1 $x2 $y2
        rect m6 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
}

# Run a Metal3 row of a net at height y, over the given x positions
proc row {net y args} {
    set x1 [expr {[tcl::mathfunc::min {*}$args] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$args] + 0.3}]
    piece $net $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Position of one stripe of a unit
proc stripe {name index} {lindex $::stripes($name) $index 1}
