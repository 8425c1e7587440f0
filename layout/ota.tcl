# OTA with common-mode feedback

# Device units: type, width of a finger, length, fingers, units
array set size {
    tail    {pmos 16 1 40 2}
    input   {pmos 10 0.35 10 2}
    dummy   {pmos 10 0.35 2 1}
    pcas    {pmos 10 0.5 40 1}
    shortn  {nmos 5 0.5 10 1}
    shortp  {pmos 5 0.5 20 1}
    ncas    {nmos 10 1 40 1}
    load    {nmos 10 4 20 4}
    quarter {nmos 3.35 0.5 10 1}
    source  {pmos 16 1 50 2}
    second  {nmos 7.6 1.2 10 1}
    switchn {nmos 1 0.5 1 8}
    switchp {pmos 3 0.5 1 8}
    control {pmos 3 0.5 10 1}
    diode   {nmos 3.35 0.5 5 1}
}

# Passive devices: sides of the MIM capacitors, width and length of the nulling resistors
array set passive {
    miller    23.3
    reference 12.6
    sense     11.5
    resistor  {2 8}
}

source [file join [file dirname [info script]] draw.tcl]
set pieces {}
set lanes {}
load ota
box 0 0 0 0

# Tail
lassign $size(tail) type w l nf
mos tail0 $type $w $l $nf 0 0 ne
mos tail1 $type $w $l $nf 0 0 nw
bar tail0 S n vdda [expr {[edge tail0 w] - 1}] [expr {[edge tail1 e] + 1}]
bar tail1 S n vdda
bar tail0 D s tail {} [expr {[lindex $stripes(tail1) end 1] + 0.1}]
bar tail1 D s tail
ring tail0 w $middle(tail0) vdda
ring tail1 e $middle(tail1) vdda
rect m2 [lindex $stripes(tail0) end 1] [expr {$gate(tail0) - 0.1}] [lindex $stripes(tail1) 0 1] [expr {$gate(tail0) + 0.1}]

# Input pair, A B B A between dummies
set top [expr {[edge tail0 s] - 3}]
lassign $size(input) type w l nf
mos inb0 $type $w $l $nf 0 $top ne
mos inb1 $type $w $l $nf 0 $top nw
mos ina0 $type $w $l $nf [edge inb0 w] $top ne
mos ina1 $type $w $l $nf [edge inb1 e] $top nw
lassign $size(dummy) type w l nf
mos dummy0 $type $w $l $nf [edge ina0 w] $top ne
mos dummy1 $type $w $l $nf [edge ina1 e] $top nw
bar dummy0 S n tail {} [expr {[lindex $stripes(dummy1) end 1] + 0.1}]
foreach name {ina0 ina1 inb0 inb1 dummy1} {
    bar $name S n tail
}
bar ina0 D s c1n
bar ina1 D s c1n
bar inb0 D s c1p
bar inb1 D s c1p
bar dummy0 D s tail
bar dummy1 D s tail
lift ina0 inp [lindex $stripes(ina0) 0 1] [lindex $stripes(ina1) end 1]
lift ina1 inp
lift dummy0 tail
lift dummy1 tail
rect m2 [lindex $stripes(inb0) end 1] [expr {$gate(inb0) - 0.1}] [lindex $stripes(inb1) 0 1] [expr {$gate(inb0) + 0.1}]
ring dummy0 w $middle(dummy0) tail
ring dummy1 e $middle(dummy1) tail

# PMOS cascodes
set gap 10
set channel [expr {[edge ina0 s] - 1.5}]
lassign $size(pcas) type w l nf
set top [expr {$channel - 4.5}]
mos pcas0 $type $w $l $nf [expr {-$gap / 2}] $top ne
mos pcas1 $type $w $l $nf [expr {$gap / 2}] $top nw
piece c1n [expr {[edge pcas0 w] - 1.5}] [expr {$channel - 1}] [expr {[edge ina1 e] - 0.5}] $channel
piece c1p [expr {[edge inb0 w] + 0.5}] [expr {$channel - 3}] [expr {[edge pcas1 e] + 1.5}] [expr {$channel - 2}]
bar pcas0 S n c1n
bar pcas1 S n c1p
bar pcas0 D s o1n
bar pcas1 D s o1p
ring pcas0 w $middle(pcas0) c1n
ring pcas1 e $middle(pcas1) c1p
gate pcas0 0 vbpc
gate pcas1 0 vbpc

# First-stage short
set top [expr {[edge pcas0 s] - 3}]
lassign $size(shortn) type w l nf
mos shortn $type $w $l $nf -1.5 $top ne
lassign $size(shortp) type w l nf
mos shortp $type $w $l $nf 1.5 $top nw
set outer 103
bar shortn D n o1n [expr {-$outer}] [expr {[lindex $stripes(shortp) end 1] + 0.1}]
bar shortp S n o1n
bar shortn S s o1p [expr {[lindex $stripes(shortn) 0 1] - 0.1}] $outer
bar shortp D s o1p
lift shortn p1
lift shortp p1b
ring shortn w $middle(shortn) vss
ring shortp e $middle(shortp) vdda
piece vdda [edge shortp e] [expr {$middle(shortp) - 0.3}] 45.5 [expr {$middle(shortp) + 0.3}]

# NMOS cascodes, loads and quarter loads, stacked with shared rings
set side(n) {-1 ne}
set side(p) {1 nw}
foreach s {n p} {
    lassign $side($s) sign anchor
    set x [expr {$sign * $gap / 2}]
    set top [expr {[edge shortn s] - 3}]
    set k [expr {$s eq "n" ? 0 : 1}]
    foreach kind {ncas load quarter} {
        lassign $size($kind) type w l nf units
        for {set i 0} {$i < $units} {incr i} {
            set name $kind$k$i
            mos $name $type $w $l $nf $x $top $anchor
            set top [edge $name s]
            switch $kind {
                ncas {bar $name D n o1$s; bar $name S s n1$s; gate $name -2.5 vbnc}
                load {bar $name D n n1$s; bar $name S s vss; gate $name 0 vbn}
                quarter {bar $name D n n1$s; bar $name S s vss; gate $name 2.5 vq}
            }
        }
    }
}

# Second stage in the outer columns
foreach s {n p} {
    lassign $side($s) sign anchor
    set k [expr {$s eq "n" ? 0 : 1}]
    set x [expr {$sign * ($outer - 1)}]
    set far [expr {$s eq "n" ? "w" : "e"}]
    set top 0
    lassign $size(source) type w l nf units
    for {set i 0} {$i < $units} {incr i} {
        set name source$k$i
        mos $name $type $w $l $nf $x $top $anchor
        set top [edge $name s]
        set tab [expr {[edge $name $far] + $sign * 1}]
        if {$s eq "n"} {bar $name S n vdda $tab [edge tail0 w]} else {bar $name S n vdda [edge tail1 e] $tab}
        bar $name D s out$s
        ring $name $far $middle($name) vdda
        gate $name [expr {[edge $name $far] + $sign * 2.5}] vbp
    }
    lassign $size(second) type w l nf
    mos second$k $type $w $l $nf $x [expr {[edge shortn s] - 6}] $anchor
    bar second$k D n out$s
    if {$s eq "n"} {bar second$k S s vss [expr {[edge second$k w] - 1}]} else {bar second$k S s vss {} [expr {[edge second$k e] + 1}]}
    gate second$k [expr {$sign * ($outer - 1.5)}] o1$s
    ring second$k $far $middle(second$k) vss
}
rect m2 [lindex $stripes(source00) end 1] [expr {$gate(tail0) - 0.1}] [lindex $stripes(tail0) 0 1] [expr {$gate(tail0) + 0.1}]
rect m2 [lindex $stripes(tail1) end 1] [expr {$gate(tail1) - 0.1}] [lindex $stripes(source10) 0 1] [expr {$gate(tail1) + 0.1}]

# Substrate ties at the foot of both columns
bar quarter00 S s vss [expr {[edge second0 w] - 1}] [expr {[edge second1 e] + 1}]
ring quarter00 w $middle(quarter00) vss
ring quarter10 e $middle(quarter10) vss

# Lanes
lane vss [expr {[edge quarter00 w] - 0.6}] 0.5
lane vss [expr {[edge quarter10 e] + 0.6}] 0.5
lane vdda [expr {[edge tail0 w] - 0.6}] 0.5
lane vdda [expr {[edge tail1 e] + 0.6}] 0.5
foreach name {ina0 ina1 inb0 inb1 dummy0 dummy1} {
    lane tail [centre $name] 0.8
}
foreach name {dummy0 dummy1} {
    set x [expr {[edge $name [expr {$name eq "dummy0" ? "w" : "e"}]] + ($name eq "dummy0" ? -0.6 : 0.6)}]
    lane tail $x 0.5
}
lane c1n [centre ina0]
lane c1n [centre ina1]
lane c1p [centre inb0]
lane c1p [centre inb1]
foreach x {-15 -25 -35} {lane c1n $x; lane c1p [expr {-$x}]}
lane c1n [expr {[edge pcas0 w] - 0.6}] 0.5
lane c1p [expr {[edge pcas1 e] + 0.6}] 0.5
lane vbpc 0
foreach sign {-1 1} s {n p} {
    foreach offset {10 20 30 40} {lane o1$s [expr {$sign * $offset}]}
    for {set offset 13} {$offset < 80} {incr offset 10} {lane n1$s [expr {$sign * $offset}]}
    for {set offset 16} {$offset < 90} {incr offset 10} {lane vss [expr {$sign * $offset}]}
}
lane vdda 45
foreach sign {-1 1} s {n p} far {w e} k {0 1} {
    lane o1$s [expr {$sign * ($outer - 1.5)}]
    foreach offset {105 110 115} {lane out$s [expr {$sign * $offset}]}
    lane vdda [expr {[edge source${k}0 $far] + $sign * 0.6}] 0.5
    lane vbp [expr {[edge source${k}0 $far] + $sign * 2.5}]
    lane vss [expr {[edge second$k $far] + $sign * 0.6}] 0.5
}
lane vbnc -2.5
lane vbn 0
lane vq 2.5

# Miller capacitors and nulling resistors below the second stage
lassign $passive(resistor) w l
foreach s {n p} sign {-1 1} k {0 1} far {w e} near {e w} {
    set top [expr {[edge second$k s] - 2}]
    place rz$s rppd [edge second$k $far] $top n$far w $w l $l bar 0
    set middle(rz$s) [expr {([edge rz$s n] + [edge rz$s s]) / 2}]
    ring rz$s $far $middle(rz$s) vss

    # Run the supply lane beside the second stage again, so that it picks up the resistor's ring
    lane vss [expr {[edge second$k $far] + $sign * 0.6}] 0.5

    # The end pads lie 0.24 um beyond the resistor body
    set x [centre rz$s]
    set upper [expr {$middle(rz$s) + $l / 2.0 + 0.24}]
    set lower [expr {$middle(rz$s) - $l / 2.0 - 0.24}]
    foreach y [list $upper $lower] {
        rect via2 [expr {$x - 0.8}] [expr {$y - 0.1}] [expr {$x + 0.8}] [expr {$y + 0.1}]
    }
    piece out$s [expr {$x + $sign * 0.93}] [expr {$upper - 0.2}] [expr {$sign * 114.5}] [expr {$upper + 0.2}]
    lane out$s [expr {$sign * 115}]
    set tab [expr {[edge rz$s $far] + $sign * 2.2}]
    piece z$s [expr {$x - $sign * 0.93}] [expr {$lower - 0.2}] $tab [expr {$lower + 0.2}]
    stack z$s $tab $lower

    # Two capacitors side by side, bottom plates joined on Metal5 and top plates on TopMetal1
    set square $passive(miller)
    place cc$s cap_cmim [expr {$tab + $sign * 1}] $top n$near w $square l $square
    place cc${s}2 cap_cmim [expr {[edge cc$s $far] + $sign * 1}] $top n$near w $square l $square
    set from [expr {[edge cc$s $far] - $sign * 2}]
    set to [expr {[edge cc${s}2 $near] + $sign * 2}]
    rect m5 [expr {[edge cc$s $near] + $sign * 1}] [expr {$lower - 0.5}] $tab [expr {$lower + 0.5}]
    rect m5 $from [expr {$top - 3}] $to [expr {$top - 1}]
    set x [expr {$sign * ($outer - 1.5)}]
    set y [expr {[edge cc$s s] + 3}]
    rect m6 $from [expr {$y - 1}] $to [expr {$y + 1}]
    rect m6 [expr {[edge cc$s $near] + $sign * 2}] [expr {$y - 1}] $x [expr {$y + 1}]
    stack o1$s $x $y 1
    lane o1$s $x
}

# Feedback switches below the core, a transmission gate in each column with its NMOS above its PMOS
set base [expr {[edge quarter00 s] - 3}]
foreach {net offset} {p2 2 p1 1 p1b -10 p2b -11 ap -12.4 bp -13.8 vctl -15.2 vcmb -16.6 vocm -18} {
    set level($net) [expr {$base + $offset}]
}
set column 0
set taps {}
foreach {name plate source phase} {
    ap2 ap sensep 2  ap1 ap vocm 1  bp1 bp vcmb 1  bp2 bp vctl 2
    bn2 bn vctl 2  bn1 bn vcmb 1  an1 an vocm 1  an2 an sensen 2
} {
    if {$column < 4} {
        set x [expr {-5 - 1.9 * (3 - $column)}]
        lassign {ne 0} anchor in
    } else {
        set x [expr {5 + 1.9 * ($column - 4)}]
        lassign {nw 1} anchor in
    }
    lassign $size(switchn) type w l nf
    mos sn$name $type $w $l $nf $x $base $anchor
    lassign $size(switchp) type w l nf
    mos sp$name $type $w $l $nf $x [expr {$base - 4.7}] $anchor
    foreach unit [list sn$name sp$name] {
        tap $unit $in $plate
        tap $unit [expr {1 - $in}] $source
    }
    lappend taps [stripe sn$name $in] $plate [stripe sn$name [expr {1 - $in}]] $source
    jog sn$name n $level(p$phase)
    jog sp$name s $level(p${phase}b)
    incr column
}
foreach net {p1 p2 p1b p2b} {
    row $net $level($net) [edge snap2 w] [edge snan2 e]
}

# Switch rings joined across the middle, and out to the supply lanes
ring snbp2 e $middle(snbp2) vss
ring snbn2 w $middle(snbn2) vss
piece vss [expr {[edge snbp2 e] + 0.3}] [expr {$middle(snbp2) - 0.3}] [expr {[edge snbn2 w] - 0.3}] [expr {$middle(snbp2) + 0.3}]
set y $middle(spap2)
foreach {name end} {spap2 w spbp2 e spbn2 w span2 e} {
    ring $name $end $y vdda
}
piece vdda [expr {[edge spbp2 e] + 0.3}] [expr {$y - 0.3}] [expr {[edge spbn2 w] - 0.3}] [expr {$y + 0.3}]
piece vdda -45 [expr {$y - 0.3}] [expr {[edge spap2 w] - 0.3}] [expr {$y + 0.3}]
piece vdda [expr {[edge span2 e] + 0.3}] [expr {$y - 0.3}] 45 [expr {$y + 0.3}]

# Control device and diode in the middle
set top [expr {$base - 19.5}]
lassign $size(diode) type w l nf
mos diode $type $w $l $nf -0.6 $top ne
lassign $size(control) type w l nf
mos control $type $w $l $nf 3.9 $top nw
bar diode D n vq {} 3.1
bar diode S s vss {} 0.6
ring diode e [expr {$middle(diode) - 0.6}] vss
gate diode 2.5 vq
bar control D n vq 2 {}
bar control S s vdda {} [expr {[edge control e] + 0.9}]
ring control e [expr {$middle(control) - 0.6}] vdda
gate control [stripe snbn2 0] vctl

# Reference and sense capacitors, their plates taken up to the rows
set strap [expr {$top - 16}]
foreach s {p n} sign {-1 1} anchor {ne nw} {
    set square $passive(reference)
    place cref$s cap_cmim [expr {$sign * 14.5}] $top $anchor w $square l $square
    set square $passive(sense)
    place csense$s cap_cmim [expr {$sign * 29.5}] $top $anchor w $square l $square
    set x [expr {$sign * 16}]
    rect m5 [expr {$x - 0.5}] [expr {[edge cref$s n] - 1}] [expr {$x + 0.5}] $level(ap)
    stack a$s $x $level(ap)
    set x [expr {$sign * 20}]
    rect m6 [expr {$x - 1}] [expr {[edge cref$s n] - 1.8}] [expr {$x + 1}] $level(bp)
    stack b$s $x $level(bp) 1
    set x [expr {$sign * 31}]
    rect m5 [expr {$x - 0.5}] [expr {[edge csense$s n] - 1}] [expr {$x + 0.5}] $level(vctl)
    stack sense$s $x $level(vctl)
    set x [centre csense$s]
    rect m6 [expr {$x - 1}] $strap [expr {$x + 1}] [expr {[edge csense$s s] + 1.8}]
}

# Sense capacitor tops joined on TopMetal1 below the feedback
rect m6 [expr {[centre csensep] - 1}] [expr {$strap - 1}] [expr {[centre csensen] + 1}] [expr {$strap + 1}]
stack vctl [stripe snbn2 0] $strap 1

# Rows under the switches
row ap $level(ap) -16 [stripe snap2 0] [stripe snap1 0]
row an $level(ap) 16 [stripe snan2 1] [stripe snan1 1]
row bp $level(bp) -20 [stripe snbp1 0] [stripe snbp2 0]
row bn $level(bp) 20 [stripe snbn1 1] [stripe snbn2 1]
row sensep $level(vctl) -31 [stripe snap2 1]
row sensen $level(vctl) 31 [stripe snan2 0]
row vctl $level(vctl) [stripe snbp2 1] [stripe snbn2 0]
row vcmb $level(vcmb) [stripe snbp1 1] [stripe snbn1 0]
row vocm $level(vocm) [stripe snap1 1] [stripe snan1 0]

# Feedback lanes, and the lanes that come down from the core
foreach {x net} $taps {
    lane $net $x 0.4
}
lane vdda [expr {[edge control e] + 0.6}] 0.5 -1e9 [edge quarter00 s]
lane vdda -44.75 0.5
lane vdda 44.75 0.5
lane vss 0
lane vq 2.5
lane p1 -4 0.6
lane p1b 4 0.6

# Flatten the top cell and label its ports there
flatten -nolabels otaflat
load otaflat
cellname delete ota
cellname rename otaflat ota
select top cell
pin inp m3 [lindex $stripes(ina0) 0 1] $gate(ina0)
pin inn m2 [lindex $stripes(inb0) 0 1] $gate(inb0)
pin outn m3 [lindex $stripes(second0) 0 1] [upper second0]
pin outp m3 [lindex $stripes(second1) 0 1] [upper second1]
pin p1 m3 [lindex $stripes(shortn) 0 1] $gate(shortn)
pin p1b m3 [lindex $stripes(shortp) 0 1] $gate(shortp)
pin vbp m2 [lindex $stripes(tail0) 0 1] $gate(tail0)
pin vbpc m3 0 $gate(pcas0)
pin vbnc m3 -2.5 $gate(ncas00)
pin vbn m3 0 $gate(load00)
pin vdda m3 [lindex $stripes(tail0) 0 1] [upper tail0]
pin vss m3 [lindex $stripes(load00) 0 1] [lower load00]
pin p2 m3 -3 $level(p2)
pin p2b m3 -3 $level(p2b)
pin vctl m3 -3 $level(vctl)
pin vcmb m3 -3 $level(vcmb)
pin vocm m3 -3 $level(vocm)
pin sensep m3 -25 $level(vctl)
pin sensen m3 25 $level(vctl)

# Write the flat cell and its GDS
file mkdir build/layout
cd build/layout
save ota
gds write ota.gds
quit -noprompt
