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

# Write the flat cell and its GDS
file mkdir build/layout
cd build/layout
save ota
gds write ota.gds
quit -noprompt
