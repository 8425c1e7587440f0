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

# Record a Metal3 piece of a net, so that lanes can drop vias on it
proc piece {net x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    foreach other $::pieces {
        lassign $other name a1 b1 a2 b2
        if {$name ne $net && $x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            error "metal3 of $net meets $name near [snap $x1] [snap $y1]"
        }
    }
    lappend ::pieces [list $net $x1 $y1 $x2 $y2]
    rect m3 $x1 $y1 $x2 $y2
}

# Place a transistor unit with its ring, at the corner of its box that anchor names (sw, nw, se, ne)
proc mos {name type w l nf x y {anchor sw}} {
    # Place far off first, since Magic drops a copy that lands on another one on its way
    box [snap [expr {$x + 2000}]]um [snap $y]um [snap [expr {$x + 2000}]]um [snap $y]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 conn_gates 1 \
        viagate 100 viasrc 70 viadrn 70
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    if {[string match n* $anchor]} {move s [snap [expr {$y2 - $y1}]]um}
    move w [snap [expr {[string match *e $anchor] ? 2000 + $x2 - $x1 : 2000}]]um
    select clear
    lassign [instance list abutment $name] x1 y1 x2 y2
    set ::dev($name) [list $x1 $y1 $x2 $y2]

    # Find the stripes from the first two labels; the first lookup after a placement can miss
    catch {goto $name/G}
    goto $name/D0
    lassign [box values] x0 sy
    goto $name/S1
    set pitch [expr {[lindex [box values] 0] - $x0}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [list [expr {$i % 2 ? "S" : "D"}]$i [expr {$x0 + $i * $pitch}]]
    }
    goto $name/G
    set ::gate($name) [lindex [box values] 1]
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

# Run a vertical Metal4 lane at x, joining every piece of the net that it crosses
proc lane {net x {width 1.0}} {
    set x1 [expr {$x - $width / 2}]
    set x2 [expr {$x + $width / 2}]
    set low {}
    set high {}
    foreach piece $::pieces {
        lassign $piece name a1 b1 a2 b2
        if {$name ne $net || $a1 > $x1 || $a2 < $x2} continue
        rect via3 $x1 $b1 $x2 $b2
        if {$low eq "" || $b1 < $low} {set low $b1}
        if {$high eq "" || $b2 > $high} {set high $b2}
    }
    if {$low eq ""} {error "lane of $net at [snap $x] crosses none of its metal3"}
    foreach other $::lanes {
        lassign $other name a1 b1 a2 b2
        if {$name ne $net && $x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $low < $b2 + 0.3 && $b1 < $high + 0.3} {
            error "metal4 lane of $net meets $name at [snap $x]"
        }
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
