v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -300 -560 0 0 0.5 0.5 {}
T {Run latch and phase request} -160 -330 0 0 0.35 0.35 {}
T {run is latched while clk is high, so a release during a low clock waits for the next rising edge.} -160 -290 0 0 0.2 0.2 {}
T {SET, LATCH, LATCHB:
minimum, static latch} -40 250 0 0 0.18 0.18 {}
T {CLK: minimum,
light load on clk} 700 250 0 0 0.18 0.18 {}
T {REQUEST: 1 um,
drives two gates} 860 320 0 0 0.18 0.18 {}
T {REQUESTB: small,
drives gate 1 only} 1080 250 0 0 0.18 0.18 {}
T {Cross-coupled gates and phase-1 delays} 1250 -330 0 0 0.35 0.35 {}
T {Each delay stage is slow on one edge only, so the p1e lead does not lengthen the p2-to-p1 gap.} 1250 -290 0 0 0.2 0.2 {}
T {GATE1: PMOS 3 um,
fast rise} 1280 330 0 0 0.18 0.18 {}
T {GAP1_1: NMOS L 0.56 um
delays the rise of p1} 1480 250 0 0 0.18 0.18 {}
T {GAP1_2: PMOS L 0.56 um
delays the rise of p1} 1480 330 0 0 0.18 0.18 {}
T {LEAD_1: PMOS L 0.8 um
sets the 0.5 ns p1e lead} 1720 250 0 0 0.18 0.18 {}
T {LEAD_2: NMOS L 0.8 um
sets the 0.5 ns p1e lead} 1720 330 0 0 0.18 0.18 {}
T {p1e and p1eb drivers} 2000 -330 0 0 0.35 0.35 {}
T {p1e rises with p1 and falls with early.} 2000 -290 0 0 0.2 0.2 {}
T {EARLY: 1 um,
light load} 2020 330 0 0 0.18 0.18 {}
T {P1E: 0.3 ns edges
on 0.4 pF} 2240 250 0 0 0.18 0.18 {}
T {P1EB_1: taper, aligns
p1eb with p1e} 2240 810 0 0 0.18 0.18 {}
T {P1EB: 0.3 ns edges on 1.1 pF,
the S3 PMOS gates} 2240 870 0 0 0.18 0.18 {}
T {p1 and p1b drivers} 1960 1010 0 0 0.35 0.35 {}
T {P1_1: kept small
to align p1 with p1b} 2240 1370 0 0 0.18 0.18 {}
T {P1: 0.3 ns edges on 0.8 pF} 2240 1430 0 0 0.18 0.18 {}
T {P1B_1: taper into the p1b driver} 2240 1930 0 0 0.18 0.18 {}
T {P1B_2: wide PMOS aligns the fall of p1b with p1} 2240 1970 0 0 0.18 0.18 {}
T {P1B: 0.3 ns edges on 1.5 pF} 2240 2010 0 0 0.18 0.18 {}
T {Phase-2 delay and drivers} 1250 2070 0 0 0.35 0.35 {}
T {The longer devices on the falling edge hold p2 late after clk rises, so p2 lasts about 25 ns less the gap.} 1250 2110 0 0 0.2 0.2 {}
T {GAP2_1 to GAP2_6: L 0.28 um on the rise, 0.5 um on the fall} 1480 2650 0 0 0.18 0.18 {}
T {GATE2: PMOS 2 um in series, light load} 1280 2730 0 0 0.18 0.18 {}
T {P2_1: kept small
to align p2 with p2b} 2240 2690 0 0 0.18 0.18 {}
T {P2: 0.3 ns edges on 0.3 pF} 2240 2750 0 0 0.18 0.18 {}
T {P2B_1: taper into the p2b driver} 2240 3290 0 0 0.18 0.18 {}
T {P2B_2: wide PMOS aligns the fall of p2b with p2} 2240 3330 0 0 0.18 0.18 {}
T {P2B: 0.3 ns edges on 0.6 pF} 2240 3370 0 0 0.18 0.18 {}
T {Wire loads (CW): 20 fF on each phase for the route to the switch array, 3 fF on long inner nets} -300 3460 0 0 0.2 0.2 {}
N -300 -200 -60 -200 {}
N -300 220 -60 220 {}
N -120 0 -20 0 {}
N -120 140 -50 140 {}
N -60 -200 20 -200 {}
N -60 220 20 220 {}
N -50 -110 -50 140 {}
N -50 -110 60 -110 {}
N -50 140 -20 140 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -200 20 -90 {}
N 20 -200 100 -200 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 100 0 {}
N 20 90 20 110 {}
N 20 170 20 220 {}
N 20 220 270 220 {}
N 60 -110 60 -60 {}
N 100 -200 100 -90 {}
N 100 -200 270 -200 {}
N 100 -30 100 0 {}
N 100 0 230 0 {}
N 180 140 180 200 {}
N 180 140 200 140 {}
N 180 200 620 200 {}
N 200 -110 200 140 {}
N 200 -110 310 -110 {}
N 200 140 230 140 {}
N 230 -60 230 0 {}
N 230 0 230 60 {}
N 270 -200 270 -90 {}
N 270 -200 350 -200 {}
N 270 -30 270 0 {}
N 270 0 270 30 {}
N 270 0 350 0 {}
N 270 90 270 110 {}
N 270 170 270 220 {}
N 270 220 520 220 {}
N 310 -110 310 -60 {}
N 350 -200 350 -90 {}
N 350 -200 520 -200 {}
N 350 -30 350 0 {}
N 350 0 380 0 {}
N 380 0 380 140 {}
N 380 140 380 190 {}
N 380 140 450 140 {}
N 380 190 830 190 {}
N 450 -110 450 140 {}
N 450 -110 560 -110 {}
N 450 140 480 140 {}
N 480 -60 480 0 {}
N 480 0 480 60 {}
N 520 -200 520 -90 {}
N 520 -200 600 -200 {}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 520 0 600 0 {}
N 520 90 520 110 {}
N 520 170 520 220 {}
N 520 220 740 220 {}
N 560 -110 560 -60 {}
N 600 -200 600 -90 {}
N 600 -200 740 -200 {}
N 600 -30 600 0 {}
N 600 0 620 0 {}
N 620 0 620 200 {}
N 700 -60 700 0 {}
N 700 0 700 60 {}
N 740 -200 740 -90 {}
N 740 -200 900 -200 {}
N 740 -30 740 0 {}
N 740 0 740 30 {}
N 740 0 860 0 {}
N 740 90 740 220 {}
N 740 220 900 220 {}
N 830 -110 830 140 {}
N 830 -110 940 -110 {}
N 830 140 830 190 {}
N 830 140 860 140 {}
N 860 -60 860 0 {}
N 860 0 860 60 {}
N 900 -200 900 -90 {}
N 900 -200 980 -200 {}
N 900 -30 900 0 {}
N 900 0 900 30 {}
N 900 0 980 0 {}
N 900 90 900 110 {}
N 900 170 900 220 {}
N 900 220 1040 220 {}
N 940 -110 940 -60 {}
N 980 -200 980 -90 {}
N 980 -200 1120 -200 {}
N 980 -30 980 0 {}
N 980 0 1000 0 {}
N 1000 0 1000 2400 {}
N 1000 0 1040 0 {}
N 1000 2400 1280 2400 {}
N 1040 0 1040 30 {}
N 1040 0 1080 0 {}
N 1040 90 1040 220 {}
N 1040 220 1120 220 {}
N 1080 -60 1080 0 {}
N 1080 0 1080 60 {}
N 1120 -200 1120 -90 {}
N 1120 -200 1320 -200 {}
N 1120 -30 1120 0 {}
N 1120 0 1120 30 {}
N 1120 0 1160 0 {}
N 1120 90 1120 220 {}
N 1120 220 1160 220 {}
N 1160 0 1160 30 {}
N 1160 0 1280 0 {}
N 1160 90 1160 220 {}
N 1160 220 1320 220 {}
N 1190 2200 1320 2200 {}
N 1190 2620 1320 2620 {}
N 1250 -140 1250 130 {}
N 1250 -140 1280 -140 {}
N 1250 130 1360 130 {}
N 1250 2260 1250 2530 {}
N 1250 2260 1280 2260 {}
N 1250 2530 1360 2530 {}
N 1280 -60 1280 0 {}
N 1280 0 1280 60 {}
N 1280 2340 1280 2400 {}
N 1280 2400 1280 2460 {}
N 1320 -200 1320 -170 {}
N 1320 -200 1520 -200 {}
N 1320 -110 1320 -90 {}
N 1320 -30 1320 0 {}
N 1320 0 1320 30 {}
N 1320 0 1400 0 {}
N 1320 90 1320 220 {}
N 1320 220 1400 220 {}
N 1320 2200 1320 2230 {}
N 1320 2200 1520 2200 {}
N 1320 2290 1320 2310 {}
N 1320 2370 1320 2400 {}
N 1320 2400 1320 2430 {}
N 1320 2400 1400 2400 {}
N 1320 2490 1320 2620 {}
N 1320 2620 1400 2620 {}
N 1360 60 1360 130 {}
N 1360 2460 1360 2530 {}
N 1400 0 1400 30 {}
N 1400 0 1430 0 {}
N 1400 90 1400 220 {}
N 1400 220 1430 220 {}
N 1400 2400 1400 2430 {}
N 1400 2400 1430 2400 {}
N 1400 2490 1400 2620 {}
N 1400 2620 1430 2620 {}
N 1430 0 1430 30 {}
N 1430 0 1480 0 {}
N 1430 90 1430 220 {}
N 1430 220 1520 220 {}
N 1430 2400 1430 2430 {}
N 1430 2400 1480 2400 {}
N 1430 2490 1430 2620 {}
N 1430 2620 1520 2620 {}
N 1480 -60 1480 0 {}
N 1480 0 1480 60 {}
N 1480 2340 1480 2400 {}
N 1480 2400 1480 2460 {}
N 1520 -200 1520 -90 {}
N 1520 -200 1640 -200 {}
N 1520 -30 1520 0 {}
N 1520 0 1520 30 {}
N 1520 0 1600 0 {}
N 1520 90 1520 220 {}
N 1520 220 1640 220 {}
N 1520 2200 1520 2310 {}
N 1520 2200 1640 2200 {}
N 1520 2370 1520 2400 {}
N 1520 2400 1520 2430 {}
N 1520 2400 1600 2400 {}
N 1520 2490 1520 2620 {}
N 1520 2620 1640 2620 {}
N 1600 -60 1600 0 {}
N 1600 0 1600 60 {}
N 1600 2340 1600 2400 {}
N 1600 2400 1600 2460 {}
N 1640 -200 1640 -90 {}
N 1640 -200 1760 -200 {}
N 1640 -30 1640 0 {}
N 1640 0 1640 30 {}
N 1640 0 1680 0 {}
N 1640 90 1640 220 {}
N 1640 220 1760 220 {}
N 1640 2200 1640 2310 {}
N 1640 2200 1760 2200 {}
N 1640 2370 1640 2400 {}
N 1640 2400 1640 2430 {}
N 1640 2400 1720 2400 {}
N 1640 2490 1640 2620 {}
N 1640 2620 1760 2620 {}
N 1680 -130 1680 0 {}
N 1680 -130 1970 -130 {}
N 1680 0 1720 0 {}
N 1720 -60 1720 0 {}
N 1720 0 1720 60 {}
N 1720 2340 1720 2400 {}
N 1720 2400 1720 2460 {}
N 1760 -200 1760 -90 {}
N 1760 -200 1880 -200 {}
N 1760 -30 1760 0 {}
N 1760 0 1760 30 {}
N 1760 0 1840 0 {}
N 1760 90 1760 220 {}
N 1760 220 1880 220 {}
N 1760 2200 1760 2310 {}
N 1760 2200 1880 2200 {}
N 1760 2370 1760 2400 {}
N 1760 2400 1760 2430 {}
N 1760 2400 1840 2400 {}
N 1760 2490 1760 2620 {}
N 1760 2620 1880 2620 {}
N 1840 -60 1840 0 {}
N 1840 0 1840 60 {}
N 1840 2340 1840 2400 {}
N 1840 2400 1840 2460 {}
N 1880 -200 1880 -90 {}
N 1880 -200 2060 -200 {}
N 1880 -30 1880 0 {}
N 1880 0 1880 30 {}
N 1880 0 1900 0 {}
N 1880 90 1880 220 {}
N 1880 220 1900 220 {}
N 1880 2200 1880 2310 {}
N 1880 2200 2000 2200 {}
N 1880 2370 1880 2400 {}
N 1880 2400 1880 2430 {}
N 1880 2400 1960 2400 {}
N 1880 2490 1880 2620 {}
N 1880 2620 2000 2620 {}
N 1900 0 1900 30 {}
N 1900 0 1930 0 {}
N 1900 90 1900 220 {}
N 1900 220 2060 220 {}
N 1930 0 1930 140 {}
N 1930 140 1930 1120 {}
N 1930 140 1990 140 {}
N 1930 1120 1930 1680 {}
N 1930 1120 2240 1120 {}
N 1930 1680 2240 1680 {}
N 1960 2340 1960 2400 {}
N 1960 2400 1960 2460 {}
N 1970 -130 1970 0 {}
N 1970 0 2020 0 {}
N 1990 -110 1990 140 {}
N 1990 -110 2100 -110 {}
N 1990 140 2020 140 {}
N 2000 2200 2000 2310 {}
N 2000 2200 2120 2200 {}
N 2000 2370 2000 2400 {}
N 2000 2400 2000 2430 {}
N 2000 2400 2080 2400 {}
N 2000 2490 2000 2620 {}
N 2000 2620 2120 2620 {}
N 2020 -60 2020 0 {}
N 2020 0 2020 60 {}
N 2060 -200 2060 -90 {}
N 2060 -200 2140 -200 {}
N 2060 -30 2060 0 {}
N 2060 0 2060 30 {}
N 2060 0 2140 0 {}
N 2060 90 2060 110 {}
N 2060 170 2060 220 {}
N 2060 220 2180 220 {}
N 2080 2340 2080 2400 {}
N 2080 2400 2080 2460 {}
N 2100 -110 2100 -60 {}
N 2120 2200 2120 2310 {}
N 2120 2200 2280 2200 {}
N 2120 2370 2120 2400 {}
N 2120 2400 2120 2430 {}
N 2120 2400 2180 2400 {}
N 2120 2490 2120 2620 {}
N 2120 2620 2180 2620 {}
N 2140 -200 2140 -90 {}
N 2140 -200 2280 -200 {}
N 2140 -30 2140 0 {}
N 2140 0 2180 0 {}
N 2180 0 2180 30 {}
N 2180 0 2220 0 {}
N 2180 90 2180 220 {}
N 2180 220 2280 220 {}
N 2180 2400 2180 2430 {}
N 2180 2400 2220 2400 {}
N 2180 2490 2180 2620 {}
N 2180 2620 2280 2620 {}
N 2200 360 2280 360 {}
N 2200 780 2280 780 {}
N 2200 920 2280 920 {}
N 2200 1340 2280 1340 {}
N 2200 1480 2280 1480 {}
N 2200 1900 2280 1900 {}
N 2200 2840 2280 2840 {}
N 2200 3260 2280 3260 {}
N 2220 0 2220 560 {}
N 2220 0 2240 0 {}
N 2220 560 2240 560 {}
N 2220 2400 2220 3040 {}
N 2220 2400 2240 2400 {}
N 2220 3040 2240 3040 {}
N 2240 -60 2240 0 {}
N 2240 0 2240 60 {}
N 2240 500 2240 560 {}
N 2240 560 2240 620 {}
N 2240 1060 2240 1120 {}
N 2240 1120 2240 1180 {}
N 2240 1620 2240 1680 {}
N 2240 1680 2240 1740 {}
N 2240 2340 2240 2400 {}
N 2240 2400 2240 2460 {}
N 2240 2980 2240 3040 {}
N 2240 3040 2240 3100 {}
N 2280 -200 2280 -90 {}
N 2280 -30 2280 0 {}
N 2280 0 2280 30 {}
N 2280 0 2340 0 {}
N 2280 90 2280 220 {}
N 2280 220 2340 220 {}
N 2280 360 2280 470 {}
N 2280 360 2400 360 {}
N 2280 530 2280 560 {}
N 2280 560 2280 590 {}
N 2280 560 2360 560 {}
N 2280 650 2280 780 {}
N 2280 780 2400 780 {}
N 2280 920 2280 1030 {}
N 2280 920 2400 920 {}
N 2280 1090 2280 1120 {}
N 2280 1120 2280 1150 {}
N 2280 1120 2360 1120 {}
N 2280 1210 2280 1340 {}
N 2280 1340 2400 1340 {}
N 2280 1480 2280 1590 {}
N 2280 1480 2400 1480 {}
N 2280 1650 2280 1680 {}
N 2280 1680 2280 1710 {}
N 2280 1680 2360 1680 {}
N 2280 1770 2280 1900 {}
N 2280 1900 2400 1900 {}
N 2280 2200 2280 2310 {}
N 2280 2200 2400 2200 {}
N 2280 2370 2280 2400 {}
N 2280 2400 2280 2430 {}
N 2280 2400 2360 2400 {}
N 2280 2490 2280 2620 {}
N 2280 2620 2400 2620 {}
N 2280 2840 2280 2950 {}
N 2280 2840 2400 2840 {}
N 2280 3010 2280 3040 {}
N 2280 3040 2280 3070 {}
N 2280 3040 2360 3040 {}
N 2280 3130 2280 3260 {}
N 2280 3260 2400 3260 {}
N 2340 0 2340 30 {}
N 2340 0 2400 0 {}
N 2340 90 2340 220 {}
N 2360 500 2360 560 {}
N 2360 560 2360 620 {}
N 2360 1060 2360 1120 {}
N 2360 1120 2360 1180 {}
N 2360 1620 2360 1680 {}
N 2360 1680 2360 1740 {}
N 2360 2340 2360 2400 {}
N 2360 2400 2360 2460 {}
N 2360 2980 2360 3040 {}
N 2360 3040 2360 3100 {}
N 2400 360 2400 470 {}
N 2400 530 2400 560 {}
N 2400 560 2400 590 {}
N 2400 560 2460 560 {}
N 2400 650 2400 780 {}
N 2400 780 2460 780 {}
N 2400 920 2400 1030 {}
N 2400 1090 2400 1120 {}
N 2400 1120 2400 1150 {}
N 2400 1120 2460 1120 {}
N 2400 1210 2400 1340 {}
N 2400 1340 2460 1340 {}
N 2400 1480 2400 1590 {}
N 2400 1480 2520 1480 {}
N 2400 1650 2400 1680 {}
N 2400 1680 2400 1710 {}
N 2400 1680 2480 1680 {}
N 2400 1770 2400 1900 {}
N 2400 1900 2520 1900 {}
N 2400 2200 2400 2310 {}
N 2400 2370 2400 2400 {}
N 2400 2400 2400 2430 {}
N 2400 2400 2460 2400 {}
N 2400 2490 2400 2620 {}
N 2400 2620 2460 2620 {}
N 2400 2840 2400 2950 {}
N 2400 2840 2520 2840 {}
N 2400 3010 2400 3040 {}
N 2400 3040 2400 3070 {}
N 2400 3040 2480 3040 {}
N 2400 3130 2400 3260 {}
N 2400 3260 2520 3260 {}
N 2460 560 2460 590 {}
N 2460 560 2500 560 {}
N 2460 650 2460 780 {}
N 2460 1120 2460 1150 {}
N 2460 1120 2500 1120 {}
N 2460 1210 2460 1340 {}
N 2460 2400 2460 2430 {}
N 2460 2400 2500 2400 {}
N 2460 2490 2460 2620 {}
N 2480 1620 2480 1680 {}
N 2480 1680 2480 1740 {}
N 2480 2980 2480 3040 {}
N 2480 3040 2480 3100 {}
N 2520 1480 2520 1590 {}
N 2520 1650 2520 1680 {}
N 2520 1680 2520 1710 {}
N 2520 1680 2580 1680 {}
N 2520 1770 2520 1900 {}
N 2520 1900 2580 1900 {}
N 2520 2840 2520 2950 {}
N 2520 3010 2520 3040 {}
N 2520 3040 2520 3070 {}
N 2520 3040 2580 3040 {}
N 2520 3130 2520 3260 {}
N 2520 3260 2580 3260 {}
N 2580 1680 2580 1710 {}
N 2580 1680 2620 1680 {}
N 2580 1770 2580 1900 {}
N 2580 3040 2580 3070 {}
N 2580 3040 2620 3040 {}
N 2580 3130 2580 3260 {}
C {ipin.sym} -120 140 0 0 {name=p22 lab=clk}
C {ipin.sym} -120 0 0 0 {name=p21 lab=run}
C {opin.sym} 2500 1120 0 0 {name=p58 lab=p1}
C {opin.sym} 2620 1680 0 0 {name=p67 lab=p1b}
C {opin.sym} 2400 0 0 0 {name=p44 lab=p1e}
C {opin.sym} 2500 560 0 0 {name=p51 lab=p1eb}
C {opin.sym} 2500 2400 0 0 {name=p91 lab=p2}
C {opin.sym} 2620 3040 0 0 {name=p100 lab=p2b}
C {iopin.sym} -300 -200 0 0 {name=p103 lab=vddd}
C {iopin.sym} -300 220 0 0 {name=p104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPSET_A model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -60 0 0 {name=MPSET_B model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNSET_A model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNSET_B model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 100 -60 0 1 {name=l2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -60 0 0 {name=MPLATCH_A model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -60 0 0 {name=MPLATCH_B model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 60 0 0 {name=MNLATCH_A model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 140 0 0 {name=MNLATCH_B model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 270 -60 0 1 {name=l5 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 350 -60 0 1 {name=l6 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 270 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MPLATCHB_A model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -60 0 0 {name=MPLATCHB_B model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MNLATCHB_A model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 140 0 0 {name=MNLATCHB_B model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -60 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 600 -60 0 1 {name=l10 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 520 60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=MPCLK model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=MNCLK model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -60 0 1 {name=l13 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -60 0 0 {name=MPREQUEST_A model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MPREQUEST_B model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=MNREQUEST_A model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 140 0 0 {name=MNREQUEST_B model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -60 0 1 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 980 -60 0 1 {name=l16 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 900 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 140 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MPREQUESTB model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MNREQUESTB model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -60 0 1 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1120 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l23 sig_type=std_logic lab=run}
C {lab_pin.sym} 700 0 0 0 {name=l24 sig_type=std_logic lab=clk}
C {sg13g2_pr/cap_cpara.sym} 1040 60 0 0 {name=CWREQUEST model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 60 0 0 {name=CWREQUEST_B model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -140 0 0 {name=MPGATE1_B model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MPGATE1_A model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MNGATE1_A model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 60 0 0 {name=MNGATE1_B model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -60 0 1 {name=l25 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 -140 0 1 {name=l26 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 -140 0 0 {name=l29 sig_type=std_logic lab=p2}
C {sg13g2_pr/cap_cpara.sym} 1430 60 0 0 {name=CWGATE1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPGAP1_1 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MNGAP1_1 model=sg13_lv_nmos w=0.5u l=0.56u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -60 0 1 {name=l30 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1520 60 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -60 0 0 {name=MPGAP1_2 model=sg13_lv_pmos w=1u l=0.56u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 60 0 0 {name=MNGAP1_2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1640 -60 0 1 {name=l32 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1640 60 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -60 0 0 {name=MPLEAD_1 model=sg13_lv_pmos w=1u l=0.8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 60 0 0 {name=MNLEAD_1 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -60 0 1 {name=l34 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1760 60 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -60 0 0 {name=MPLEAD_2 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 60 0 0 {name=MNLEAD_2 model=sg13_lv_nmos w=0.5u l=0.8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 -60 0 1 {name=l36 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1880 60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -60 0 0 {name=MPEARLY_A model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -60 0 0 {name=MPEARLY_B model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 60 0 0 {name=MNEARLY_A model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 140 0 0 {name=MNEARLY_B model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2060 -60 0 1 {name=l38 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2140 -60 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2060 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 140 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 60 0 0 {name=CWLATE model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -60 0 0 {name=MPP1E model=sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 60 0 0 {name=MNP1E model=sg13_lv_nmos w=7u l=0.13u ng=2 m=1 as=2.38p ad=1.33p ps=15.36u pd=7.76u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 -60 0 1 {name=l42 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2280 60 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 60 0 0 {name=CWP1E_B model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2340 60 0 0 {name=CWP1E model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -60 -200 0 0 {name=l45 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -60 220 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 500 0 0 {name=MPP1EB_1 model=sg13_lv_pmos w=7u l=0.13u ng=2 m=1 as=2.38p ad=1.33p ps=15.36u pd=7.76u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 620 0 0 {name=MNP1EB_1 model=sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 500 0 1 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2280 620 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 500 0 0 {name=MPP1EB model=sg13_lv_pmos w=38u l=0.13u ng=8 m=1 as=8.645p ad=7.22p ps=51.14u pd=41.04u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 620 0 0 {name=MNP1EB model=sg13_lv_nmos w=18u l=0.13u ng=4 m=1 as=4.77p ad=3.42p ps=29.12u pd=19.52u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 500 0 1 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2400 620 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 620 0 0 {name=CWP1EB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 360 0 0 {name=l52 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2200 780 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1060 0 0 {name=MPP1_1 model=sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1180 0 0 {name=MNP1_1 model=sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 1060 0 1 {name=l54 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2280 1180 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1060 0 0 {name=MPP1 model=sg13_lv_pmos w=23u l=0.13u ng=5 m=1 as=5.06p ad=5.06p ps=29.8u pd=29.8u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1180 0 0 {name=MNP1 model=sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 1060 0 1 {name=l56 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2400 1180 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 1180 0 0 {name=CWP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 920 0 0 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2200 1340 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1620 0 0 {name=MPP1B_1 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1740 0 0 {name=MNP1B_1 model=sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 1620 0 1 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2280 1740 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1620 0 0 {name=MPP1B_2 model=sg13_lv_pmos w=13u l=0.13u ng=3 m=1 as=3.12p ad=3.12p ps=18.77u pd=18.77u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1740 0 0 {name=MNP1B_2 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 1620 0 1 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2400 1740 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1620 0 0 {name=MPP1B model=sg13_lv_pmos w=52u l=0.13u ng=11 m=1 as=10.75p ad=10.75p ps=62.6u pd=62.6u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1740 0 0 {name=MNP1B model=sg13_lv_nmos w=24u l=0.13u ng=5 m=1 as=6.36p ad=4.56p ps=38.5u pd=25.8u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 1620 0 1 {name=l65 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2520 1740 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2580 1740 0 0 {name=CWP1B model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 1480 0 0 {name=l68 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2200 1900 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2260 0 0 {name=MPGATE2_B model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2340 0 0 {name=MPGATE2_A model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2460 0 0 {name=MNGATE2_A model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2460 0 0 {name=MNGATE2_B model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 2340 0 1 {name=l70 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 2260 0 1 {name=l71 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 2460 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2460 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 2260 0 0 {name=l74 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cpara.sym} 1430 2460 0 0 {name=CWGATE2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2340 0 0 {name=MPGAP2_1 model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2460 0 0 {name=MNGAP2_1 model=sg13_lv_nmos w=0.5u l=0.28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2340 0 1 {name=l75 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1520 2460 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2340 0 0 {name=MPGAP2_2 model=sg13_lv_pmos w=1u l=0.28u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2460 0 0 {name=MNGAP2_2 model=sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1640 2340 0 1 {name=l77 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1640 2460 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2340 0 0 {name=MPGAP2_3 model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2460 0 0 {name=MNGAP2_3 model=sg13_lv_nmos w=0.5u l=0.28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 2340 0 1 {name=l79 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1760 2460 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 2340 0 0 {name=MPGAP2_4 model=sg13_lv_pmos w=1u l=0.28u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2460 0 0 {name=MNGAP2_4 model=sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 2340 0 1 {name=l81 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1880 2460 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2340 0 0 {name=MPGAP2_5 model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2460 0 0 {name=MNGAP2_5 model=sg13_lv_nmos w=0.5u l=0.28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 2340 0 1 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2000 2460 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=MPGAP2_6 model=sg13_lv_pmos w=1u l=0.28u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2460 0 0 {name=MNGAP2_6 model=sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 2340 0 1 {name=l85 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 2460 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 2460 0 0 {name=CWPHASE2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2340 0 0 {name=MPP2_1 model=sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 2460 0 0 {name=MNP2_1 model=sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 2340 0 1 {name=l87 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2280 2460 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2340 0 0 {name=MPP2 model=sg13_lv_pmos w=9.5u l=0.13u ng=2 m=1 as=3.23p ad=1.805p ps=20.36u pd=10.26u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2460 0 0 {name=MNP2 model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 2340 0 1 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2400 2460 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 2460 0 0 {name=CWP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1190 2200 0 0 {name=l92 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1190 2620 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2980 0 0 {name=MPP2B_1 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 3100 0 0 {name=MNP2B_1 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 2980 0 1 {name=l94 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2280 3100 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2980 0 0 {name=MPP2B_2 model=sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 3100 0 0 {name=MNP2B_2 model=sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2400 2980 0 1 {name=l96 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2400 3100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2980 0 0 {name=MPP2B model=sg13_lv_pmos w=18u l=0.13u ng=4 m=1 as=4.77p ad=3.42p ps=29.12u pd=19.52u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3100 0 0 {name=MNP2B model=sg13_lv_nmos w=9u l=0.13u ng=2 m=1 as=3.06p ad=1.71p ps=19.36u pd=9.76u spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 2980 0 1 {name=l98 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2520 3100 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2580 3100 0 0 {name=CWP2B model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 2840 0 0 {name=l101 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2200 3260 0 0 {name=l102 sig_type=std_logic lab=vss}
