v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain trim array} -760 -700 0 0 0.4 0.4 {}
T {Cb 10 fF, 2.53 um square. With the
31 units and the X load it passes about
0.29 fF of each 4 fF unit to sum.
Upper plate on the summing node.} -720 -560 0 0 0.18 0.18 {}
T {CWX: about 30 um of Metal5 to 31 upper
plates and the reset drain, plus the
0.5 fF lower plate of Cb, 4 fF} -440 -200 0 0 0.18 0.18 {}
T {X reset: 4u and 10u at L 0.5u give at most 3.2 kOhm
against 5 kOhm over the vicm range of S3, at every
corner and supply pairing. The PMOS passes vicm
where the NMOS is off.} -460 130 0 0 0.18 0.18 {}
T {Bit 4, 16 units} 0 -360 0 0 0.2 0.2 {}
T {Bit 3, 8 units} 780 -360 0 0 0.2 0.2 {}
T {Bit 2, 4 units} 1320 -360 0 0 0.2 0.2 {}
T {Bit 1, 2 units} 1840 -360 0 0 0.2 0.2 {}
T {Bit 0, 1 unit} 2360 -360 0 0 0.2 0.2 {}
T {Unit 4 fF, 1.58 um square. Each weight is built of repeated units, so the binary ratio holds.
Upper plates on X, lower plates face the switched node.} 0 -680 0 0 0.2 0.2 {}
T {A bit at 1 puts its plates on own and adds feedback capacitance. At 0 they go to opp and subtract it,
so the gain falls as the code rises. TGs of 2u and 5u at L 0.5u stay under 10 kOhm over vocm - 0.25 V to vocm + 0.37 V
at every corner and supply pairing, so the 64 fF of bit 4 settles with a time constant near 0.5 ns. The trim lines are static,
so these gates load no clock phase. Each inverter is minimum size on vddd because it only holds a static complement.} 0 480 0 0 0.2 0.2 {}
N -700 -300 -590 -300 {}
N -530 -300 -470 -300 {}
N -470 -300 -420 -300 {}
N -420 -340 -420 -300 {}
N -420 -300 -330 -300 {}
N -380 -30 -330 -30 {}
N -380 30 -330 30 {}
N -330 -300 -330 -30 {}
N -330 -300 0 -300 {}
N -330 -30 -280 -30 {}
N -330 30 -330 80 {}
N -330 30 -280 30 {}
N -120 200 80 200 {}
N -120 440 80 440 {}
N -100 120 70 120 {}
N -100 160 290 160 {}
N 0 -300 0 -280 {}
N 0 -300 40 -300 {}
N 0 -220 0 -200 {}
N 0 -200 20 -200 {}
N 0 320 40 320 {}
N 20 -200 40 -200 {}
N 20 -30 70 -30 {}
N 20 30 70 30 {}
N 40 -300 40 -280 {}
N 40 -300 80 -300 {}
N 40 -220 40 -200 {}
N 40 -200 70 -200 {}
N 40 260 40 320 {}
N 40 320 40 380 {}
N 70 -200 70 -30 {}
N 70 -200 80 -200 {}
N 70 -30 120 -30 {}
N 70 30 70 120 {}
N 70 30 120 30 {}
N 70 120 850 120 {}
N 80 -300 80 -280 {}
N 80 -300 120 -300 {}
N 80 -220 80 -200 {}
N 80 -200 120 -200 {}
N 80 200 80 230 {}
N 80 200 860 200 {}
N 80 290 80 320 {}
N 80 320 80 350 {}
N 80 320 180 320 {}
N 80 410 80 440 {}
N 80 440 860 440 {}
N 120 -300 120 -280 {}
N 120 -300 160 -300 {}
N 120 -220 120 -200 {}
N 120 -200 160 -200 {}
N 160 -300 160 -280 {}
N 160 -300 200 -300 {}
N 160 -220 160 -200 {}
N 160 -200 200 -200 {}
N 160 0 180 0 {}
N 180 0 180 320 {}
N 180 0 200 0 {}
N 200 -300 200 -280 {}
N 200 -300 240 -300 {}
N 200 -220 200 -200 {}
N 200 -200 240 -200 {}
N 240 -300 240 -280 {}
N 240 -300 280 -300 {}
N 240 -220 240 -200 {}
N 240 -200 280 -200 {}
N 240 -30 290 -30 {}
N 240 30 290 30 {}
N 280 -300 280 -280 {}
N 280 -300 320 -300 {}
N 280 -220 280 -200 {}
N 280 -200 290 -200 {}
N 290 -200 290 -30 {}
N 290 -200 320 -200 {}
N 290 -30 340 -30 {}
N 290 30 290 160 {}
N 290 30 340 30 {}
N 290 160 1070 160 {}
N 320 -300 320 -280 {}
N 320 -300 360 -300 {}
N 320 -220 320 -200 {}
N 320 -200 360 -200 {}
N 360 -300 360 -280 {}
N 360 -300 400 -300 {}
N 360 -220 360 -200 {}
N 360 -200 400 -200 {}
N 400 -300 400 -280 {}
N 400 -300 440 -300 {}
N 400 -220 400 -200 {}
N 400 -200 440 -200 {}
N 440 -300 440 -280 {}
N 440 -300 480 -300 {}
N 440 -220 440 -200 {}
N 440 -200 480 -200 {}
N 480 -300 480 -280 {}
N 480 -300 520 -300 {}
N 480 -220 480 -200 {}
N 480 -200 520 -200 {}
N 520 -300 520 -280 {}
N 520 -300 560 -300 {}
N 520 -220 520 -200 {}
N 520 -200 560 -200 {}
N 560 -300 560 -280 {}
N 560 -300 600 -300 {}
N 560 -220 560 -200 {}
N 560 -200 600 -200 {}
N 600 -300 600 -280 {}
N 600 -300 780 -300 {}
N 600 -220 600 -200 {}
N 780 -300 780 -280 {}
N 780 -300 820 -300 {}
N 780 -220 780 -200 {}
N 780 -200 800 -200 {}
N 780 320 820 320 {}
N 800 -200 820 -200 {}
N 800 -30 850 -30 {}
N 800 30 850 30 {}
N 820 -300 820 -280 {}
N 820 -300 860 -300 {}
N 820 -220 820 -200 {}
N 820 -200 850 -200 {}
N 820 260 820 320 {}
N 820 320 820 380 {}
N 850 -200 850 -30 {}
N 850 -200 860 -200 {}
N 850 -30 900 -30 {}
N 850 30 850 120 {}
N 850 30 900 30 {}
N 850 120 1390 120 {}
N 860 -300 860 -280 {}
N 860 -300 900 -300 {}
N 860 -220 860 -200 {}
N 860 -200 900 -200 {}
N 860 200 860 230 {}
N 860 200 1400 200 {}
N 860 290 860 320 {}
N 860 320 860 350 {}
N 860 320 960 320 {}
N 860 410 860 440 {}
N 860 440 1400 440 {}
N 900 -300 900 -280 {}
N 900 -300 940 -300 {}
N 900 -220 900 -200 {}
N 900 -200 940 -200 {}
N 940 -300 940 -280 {}
N 940 -300 980 -300 {}
N 940 -220 940 -200 {}
N 940 -200 980 -200 {}
N 940 0 960 0 {}
N 960 0 960 320 {}
N 960 0 980 0 {}
N 980 -300 980 -280 {}
N 980 -300 1020 -300 {}
N 980 -220 980 -200 {}
N 980 -200 1020 -200 {}
N 1020 -300 1020 -280 {}
N 1020 -300 1060 -300 {}
N 1020 -220 1020 -200 {}
N 1020 -200 1060 -200 {}
N 1020 -30 1070 -30 {}
N 1020 30 1070 30 {}
N 1060 -300 1060 -280 {}
N 1060 -300 1320 -300 {}
N 1060 -220 1060 -200 {}
N 1060 -200 1070 -200 {}
N 1070 -200 1070 -30 {}
N 1070 -30 1120 -30 {}
N 1070 30 1070 160 {}
N 1070 30 1120 30 {}
N 1070 160 1610 160 {}
N 1320 -300 1320 -280 {}
N 1320 -300 1360 -300 {}
N 1320 -220 1320 -200 {}
N 1320 -200 1340 -200 {}
N 1320 320 1360 320 {}
N 1340 -200 1360 -200 {}
N 1340 -30 1390 -30 {}
N 1340 30 1390 30 {}
N 1360 -300 1360 -280 {}
N 1360 -300 1400 -300 {}
N 1360 -220 1360 -200 {}
N 1360 -200 1390 -200 {}
N 1360 260 1360 320 {}
N 1360 320 1360 380 {}
N 1390 -200 1390 -30 {}
N 1390 -200 1400 -200 {}
N 1390 -30 1440 -30 {}
N 1390 30 1390 120 {}
N 1390 30 1440 30 {}
N 1390 120 1910 120 {}
N 1400 -300 1400 -280 {}
N 1400 -300 1440 -300 {}
N 1400 -220 1400 -200 {}
N 1400 -200 1440 -200 {}
N 1400 200 1400 230 {}
N 1400 200 1920 200 {}
N 1400 290 1400 320 {}
N 1400 320 1400 350 {}
N 1400 320 1500 320 {}
N 1400 410 1400 440 {}
N 1400 440 1920 440 {}
N 1440 -300 1440 -280 {}
N 1440 -300 1840 -300 {}
N 1440 -220 1440 -200 {}
N 1440 -200 1610 -200 {}
N 1480 0 1500 0 {}
N 1500 0 1500 320 {}
N 1500 0 1520 0 {}
N 1560 -30 1610 -30 {}
N 1560 30 1610 30 {}
N 1610 -200 1610 -30 {}
N 1610 -30 1660 -30 {}
N 1610 30 1610 160 {}
N 1610 30 1660 30 {}
N 1610 160 2130 160 {}
N 1840 -300 1840 -280 {}
N 1840 -300 1880 -300 {}
N 1840 -220 1840 -200 {}
N 1840 -200 1860 -200 {}
N 1840 320 1880 320 {}
N 1860 -200 1880 -200 {}
N 1860 -30 1910 -30 {}
N 1860 30 1910 30 {}
N 1880 -300 1880 -280 {}
N 1880 -300 2360 -300 {}
N 1880 -220 1880 -200 {}
N 1880 -200 1910 -200 {}
N 1880 260 1880 320 {}
N 1880 320 1880 380 {}
N 1910 -200 1910 -30 {}
N 1910 -200 2130 -200 {}
N 1910 -30 1960 -30 {}
N 1910 30 1910 120 {}
N 1910 30 1960 30 {}
N 1910 120 2430 120 {}
N 1920 200 1920 230 {}
N 1920 200 2440 200 {}
N 1920 290 1920 320 {}
N 1920 320 1920 350 {}
N 1920 320 2020 320 {}
N 1920 410 1920 440 {}
N 1920 440 2440 440 {}
N 2000 0 2020 0 {}
N 2020 0 2020 320 {}
N 2020 0 2040 0 {}
N 2080 -30 2130 -30 {}
N 2080 30 2130 30 {}
N 2130 -200 2130 -30 {}
N 2130 -30 2180 -30 {}
N 2130 30 2130 160 {}
N 2130 30 2180 30 {}
N 2130 160 2650 160 {}
N 2360 -300 2360 -280 {}
N 2360 -300 2400 -300 {}
N 2360 -220 2360 -200 {}
N 2360 -200 2380 -200 {}
N 2360 320 2400 320 {}
N 2380 -200 2430 -200 {}
N 2380 -30 2430 -30 {}
N 2380 30 2430 30 {}
N 2400 260 2400 320 {}
N 2400 320 2400 380 {}
N 2430 -200 2430 -30 {}
N 2430 -200 2650 -200 {}
N 2430 -30 2480 -30 {}
N 2430 30 2430 120 {}
N 2430 30 2480 30 {}
N 2430 120 2600 120 {}
N 2440 200 2440 230 {}
N 2440 200 2600 200 {}
N 2440 290 2440 320 {}
N 2440 320 2440 350 {}
N 2440 320 2540 320 {}
N 2440 410 2440 440 {}
N 2440 440 2600 440 {}
N 2520 0 2540 0 {}
N 2540 0 2540 320 {}
N 2540 0 2560 0 {}
N 2600 -30 2650 -30 {}
N 2600 30 2650 30 {}
N 2650 -200 2650 -30 {}
N 2650 -30 2700 -30 {}
N 2650 30 2650 160 {}
N 2650 30 2700 30 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=sum}
C {iopin.sym} -420 -340 0 0 {name=p3 lab=x}
C {iopin.sym} -100 120 0 0 {name=p61 lab=own}
C {iopin.sym} -100 160 0 0 {name=p62 lab=opp}
C {ipin.sym} -330 80 0 0 {name=p8 lab=vicm}
C {ipin.sym} -700 120 0 0 {name=p64 lab=p1}
C {ipin.sym} -700 160 0 0 {name=p65 lab=p1b}
C {ipin.sym} 0 320 0 0 {name=p18 lab=trim4}
C {ipin.sym} 780 320 0 0 {name=p28 lab=trim3}
C {ipin.sym} 1320 320 0 0 {name=p38 lab=trim2}
C {ipin.sym} 1840 320 0 0 {name=p48 lab=trim1}
C {ipin.sym} 2360 320 0 0 {name=p58 lab=trim0}
C {iopin.sym} -700 200 0 0 {name=p66 lab=vdda}
C {iopin.sym} -120 200 0 0 {name=p63 lab=vddd}
C {iopin.sym} -700 240 0 0 {name=p67 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 -300 3 0 {name=CBRIDGE model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -470 -270 0 0 {name=CWX model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -470 -240 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNRESET l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 0 2 0 {name=MPRESET l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l5 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -420 0 0 0 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} -240 0 0 1 {name=l7 sig_type=std_logic lab=p1b}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=C4_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 -250 0 0 {name=C4_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 -250 0 0 {name=C4_3 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -250 0 0 {name=C4_4 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 -250 0 0 {name=C4_5 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C4_6 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -250 0 0 {name=C4_7 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 -250 0 0 {name=C4_8 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 -250 0 0 {name=C4_9 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -250 0 0 {name=C4_10 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=C4_11 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -250 0 0 {name=C4_12 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -250 0 0 {name=C4_13 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -250 0 0 {name=C4_14 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -250 0 0 {name=C4_15 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=C4_16 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNOWN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 2 0 {name=MPOWN4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=trim4}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MNOPP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 2 0 {name=MPOPP4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 240 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 0 0 1 {name=l14 sig_type=std_logic lab=trim4}
C {lab_wire.sym} 20 -200 0 1 {name=l15 sig_type=std_logic lab=plate4}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 260 0 0 {name=MPINV4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 380 0 0 {name=MNINV4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 260 0 1 {name=l16 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 380 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 -250 0 0 {name=C3_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 -250 0 0 {name=C3_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 -250 0 0 {name=C3_3 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=C3_4 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 -250 0 0 {name=C3_5 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -250 0 0 {name=C3_6 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 -250 0 0 {name=C3_7 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 -250 0 0 {name=C3_8 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNOWN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 2 0 {name=MPOWN3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 0 0 0 {name=l21 sig_type=std_logic lab=trim3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNOPP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 2 0 {name=MPOPP3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1160 0 0 1 {name=l24 sig_type=std_logic lab=trim3}
C {lab_wire.sym} 800 -200 0 1 {name=l25 sig_type=std_logic lab=plate3}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPINV3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 380 0 0 {name=MNINV3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 260 0 1 {name=l26 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 380 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 -250 0 0 {name=C2_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 -250 0 0 {name=C2_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 -250 0 0 {name=C2_3 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 -250 0 0 {name=C2_4 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MNOWN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 2 0 {name=MPOWN2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 0 0 0 {name=l31 sig_type=std_logic lab=trim2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MNOPP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 2 0 {name=MPOPP2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1560 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 0 0 1 {name=l34 sig_type=std_logic lab=trim2}
C {lab_wire.sym} 1340 -200 0 1 {name=l35 sig_type=std_logic lab=plate2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 260 0 0 {name=MPINV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 380 0 0 {name=MNINV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 260 0 1 {name=l36 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1400 380 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1840 -250 0 0 {name=C1_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1880 -250 0 0 {name=C1_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=MNOWN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 2 0 {name=MPOWN1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1860 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 0 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 0 0 0 {name=l41 sig_type=std_logic lab=trim1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 0 0 0 {name=MNOPP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 2 0 {name=MPOPP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2220 0 0 1 {name=l44 sig_type=std_logic lab=trim1}
C {lab_wire.sym} 1860 -200 0 1 {name=l45 sig_type=std_logic lab=plate1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 260 0 0 {name=MPINV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 380 0 0 {name=MNINV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 260 0 1 {name=l46 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1920 380 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2360 -250 0 0 {name=C0_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=MNOWN0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 2 0 {name=MPOWN0 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 0 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l50 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2340 0 0 0 {name=l51 sig_type=std_logic lab=trim0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 0 0 {name=MNOPP0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 2 0 {name=MPOPP0 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2600 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 0 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2740 0 0 1 {name=l54 sig_type=std_logic lab=trim0}
C {lab_wire.sym} 2380 -200 0 1 {name=l55 sig_type=std_logic lab=plate0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 260 0 0 {name=MPINV0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 380 0 0 {name=MNINV0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 260 0 1 {name=l56 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2440 380 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 200 0 0 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -120 440 0 0 {name=l60 sig_type=std_logic lab=vss}
