v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -110 60 -110 60 110 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vbp dir=inout}
L 4 -80 -90 -60 -90 {}
T {@#0:pinname} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vicm dir=inout}
L 4 -80 -70 -60 -70 {}
T {@#1:pinname} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vbpc dir=inout}
L 4 -80 -50 -60 -50 {}
T {@#2:pinname} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vbnc dir=inout}
L 4 -80 -30 -60 -30 {}
T {@#3:pinname} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vbn dir=inout}
L 4 -80 -10 -60 -10 {}
T {@#4:pinname} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vocm dir=inout}
L 4 -80 10 -60 10 {}
T {@#5:pinname} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vcmb dir=inout}
L 4 -80 30 -60 30 {}
T {@#6:pinname} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vctl dir=inout}
L 4 -80 50 -60 50 {}
T {@#7:pinname} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vdda dir=inout}
L 4 -80 70 -60 70 {}
T {@#8:pinname} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
L 4 -80 90 -60 90 {}
T {@#9:pinname} -55 84 0 0 0.15 0.15 {}
T {@symname} -30 -130 0 0 0.2 0.2 {}
T {@name} -30 115 0 0 0.2 0.2 {}
