v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -140 60 -140 60 140 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=outp dir=inout}
L 4 -80 -120 -60 -120 {}
T {@#0:pinname} -55 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=outn dir=inout}
L 4 -80 -100 -60 -100 {}
T {@#1:pinname} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vctl dir=inout}
L 4 -80 -80 -60 -80 {}
T {@#2:pinname} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vq dir=inout}
L 4 -80 -60 -60 -60 {}
T {@#3:pinname} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vocm dir=inout}
L 4 -80 -40 -60 -40 {}
T {@#4:pinname} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcmb dir=inout}
L 4 -80 -20 -60 -20 {}
T {@#5:pinname} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=inout}
L 4 -80 0 -60 0 {}
T {@#6:pinname} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p1 dir=inout}
L 4 -80 20 -60 20 {}
T {@#7:pinname} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p1b dir=inout}
L 4 -80 40 -60 40 {}
T {@#8:pinname} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p2 dir=inout}
L 4 -80 60 -60 60 {}
T {@#9:pinname} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=p2b dir=inout}
L 4 -80 80 -60 80 {}
T {@#10:pinname} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdda dir=inout}
L 4 -80 100 -60 100 {}
T {@#11:pinname} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 120 -60 120 {}
T {@#12:pinname} -55 114 0 0 0.15 0.15 {}
T {@symname} -30 -160 0 0 0.2 0.2 {}
T {@name} -30 145 0 0 0.2 0.2 {}
