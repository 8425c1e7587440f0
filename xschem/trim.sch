v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain trim array} -760 -560 0 0 0.4 0.4 {}
C {iopin.sym} -700 -440 0 0 {name=p1 lab=sum}
C {iopin.sym} -700 -410 0 0 {name=p2 lab=x}
C {iopin.sym} -700 -380 0 0 {name=p3 lab=own}
C {iopin.sym} -700 -350 0 0 {name=p4 lab=opp}
C {ipin.sym} -740 -320 0 0 {name=p5 lab=vicm}
C {ipin.sym} -740 -290 0 0 {name=p6 lab=p1}
C {ipin.sym} -740 -275 0 0 {name=p15 lab=p1b}
C {ipin.sym} -740 -260 0 0 {name=p7 lab=trim4}
C {ipin.sym} -740 -230 0 0 {name=p8 lab=trim3}
C {ipin.sym} -740 -200 0 0 {name=p9 lab=trim2}
C {ipin.sym} -740 -170 0 0 {name=p10 lab=trim1}
C {ipin.sym} -740 -140 0 0 {name=p11 lab=trim0}
C {iopin.sym} -700 -110 0 0 {name=p12 lab=vdda}
C {iopin.sym} -700 -80 0 0 {name=p13 lab=vddd}
C {iopin.sym} -700 -50 0 0 {name=p14 lab=vss}
T {Bridge} -320 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -300 -400 0 0 {name=CBRIDGE model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=l1 lab=sum}
C {lab_pin.sym} -300 -370 0 0 {name=l2 lab=x}
T {Cb 10 fF, 2.53 um square. With the
31 units and X load it passes about
0.29 fF of each 4 fF unit to sum.
Upper plate on the summing node.} -360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 -400 0 0 {name=CWX model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -150 -430 0 0 {name=l3 lab=x}
C {lab_pin.sym} -150 -370 0 0 {name=l4 lab=vss}
T {X wire: about 30 um of Metal5 to 31
upper plates and the reset drain, plus
the 0.5 fF lower plate of Cb, 4 fF} -170 -500 0 0 0.2 0.2 {}
T {X reset} -320 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=MNRESET l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -210 0 1 {name=l5 lab=x}
C {lab_pin.sym} -320 -180 0 0 {name=l6 lab=p1}
C {lab_pin.sym} -280 -150 0 1 {name=l7 lab=vicm}
C {lab_pin.sym} -280 -180 0 1 {name=l8 lab=vss}
T {1.5u gives about 2 kOhm at 0.30 V at ss,
1.08 V, -40 C against 5 kOhm, and stays under
5 kOhm at ss, 125 C, where it is weakest.} -360 -120 0 0 0.2 0.2 {}
T {Bank, upper plates on X} 0 -500 0 0 0.25 0.25 {}
T {Unit 4 fF, 1.58 um square. Each weight is built of repeated units,
so the binary ratio holds. Lower plates face the switched node.} 0 -480 0 0 0.2 0.2 {}
T {Bit 4, 16 units} 0 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C4_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l10 lab=x}
C {lab_pin.sym} 0 -370 0 0 {name=l11 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 60 -400 0 0 {name=C4_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -430 0 0 {name=l12 lab=x}
C {lab_pin.sym} 60 -370 0 0 {name=l13 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 120 -400 0 0 {name=C4_3 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l14 lab=x}
C {lab_pin.sym} 120 -370 0 0 {name=l15 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 180 -400 0 0 {name=C4_4 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -430 0 0 {name=l16 lab=x}
C {lab_pin.sym} 180 -370 0 0 {name=l17 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 240 -400 0 0 {name=C4_5 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -430 0 0 {name=l18 lab=x}
C {lab_pin.sym} 240 -370 0 0 {name=l19 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C4_6 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l20 lab=x}
C {lab_pin.sym} 300 -370 0 0 {name=l21 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 360 -400 0 0 {name=C4_7 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -430 0 0 {name=l22 lab=x}
C {lab_pin.sym} 360 -370 0 0 {name=l23 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 420 -400 0 0 {name=C4_8 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l24 lab=x}
C {lab_pin.sym} 420 -370 0 0 {name=l25 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 480 -400 0 0 {name=C4_9 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 0 {name=l26 lab=x}
C {lab_pin.sym} 480 -370 0 0 {name=l27 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 540 -400 0 0 {name=C4_10 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -430 0 0 {name=l28 lab=x}
C {lab_pin.sym} 540 -370 0 0 {name=l29 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C4_11 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l30 lab=x}
C {lab_pin.sym} 600 -370 0 0 {name=l31 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 660 -400 0 0 {name=C4_12 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 0 {name=l32 lab=x}
C {lab_pin.sym} 660 -370 0 0 {name=l33 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 720 -400 0 0 {name=C4_13 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l34 lab=x}
C {lab_pin.sym} 720 -370 0 0 {name=l35 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 780 -400 0 0 {name=C4_14 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -430 0 0 {name=l36 lab=x}
C {lab_pin.sym} 780 -370 0 0 {name=l37 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 840 -400 0 0 {name=C4_15 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -430 0 0 {name=l38 lab=x}
C {lab_pin.sym} 840 -370 0 0 {name=l39 lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=C4_16 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l40 lab=x}
C {lab_pin.sym} 900 -370 0 0 {name=l41 lab=plate4}
T {Bit 3, 8 units} 0 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=C3_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -290 0 0 {name=l42 lab=x}
C {lab_pin.sym} 0 -230 0 0 {name=l43 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 60 -260 0 0 {name=C3_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -290 0 0 {name=l44 lab=x}
C {lab_pin.sym} 60 -230 0 0 {name=l45 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 120 -260 0 0 {name=C3_3 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -290 0 0 {name=l46 lab=x}
C {lab_pin.sym} 120 -230 0 0 {name=l47 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 180 -260 0 0 {name=C3_4 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -290 0 0 {name=l48 lab=x}
C {lab_pin.sym} 180 -230 0 0 {name=l49 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 240 -260 0 0 {name=C3_5 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -290 0 0 {name=l50 lab=x}
C {lab_pin.sym} 240 -230 0 0 {name=l51 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 300 -260 0 0 {name=C3_6 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -290 0 0 {name=l52 lab=x}
C {lab_pin.sym} 300 -230 0 0 {name=l53 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 360 -260 0 0 {name=C3_7 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -290 0 0 {name=l54 lab=x}
C {lab_pin.sym} 360 -230 0 0 {name=l55 lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 420 -260 0 0 {name=C3_8 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=l56 lab=x}
C {lab_pin.sym} 420 -230 0 0 {name=l57 lab=plate3}
T {Bit 2, 4 units} 0 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C2_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l58 lab=x}
C {lab_pin.sym} 0 -90 0 0 {name=l59 lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 60 -120 0 0 {name=C2_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -150 0 0 {name=l60 lab=x}
C {lab_pin.sym} 60 -90 0 0 {name=l61 lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 120 -120 0 0 {name=C2_3 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l62 lab=x}
C {lab_pin.sym} 120 -90 0 0 {name=l63 lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 180 -120 0 0 {name=C2_4 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l64 lab=x}
C {lab_pin.sym} 180 -90 0 0 {name=l65 lab=plate2}
T {Bit 1, 2 units} 0 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=C1_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 0 {name=l66 lab=x}
C {lab_pin.sym} 0 50 0 0 {name=l67 lab=plate1}
C {sg13g2_pr/cap_cmim.sym} 60 20 0 0 {name=C1_2 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -10 0 0 {name=l68 lab=x}
C {lab_pin.sym} 60 50 0 0 {name=l69 lab=plate1}
T {Bit 0, 1 unit} 0 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C0_1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l70 lab=x}
C {lab_pin.sym} 0 190 0 0 {name=l71 lab=plate0}
T {Bit switches and inverters} 1080 -500 0 0 0.25 0.25 {}
T {A bit at 1 puts its plates on own and adds feedback capacitance. At 0 they go to opp
and subtract it, so the gain falls as the code rises. TGs of 2u and 4u at L 0.5u give
about 8.2 kOhm worst over 0.29 to 0.91 V at ss, 1.08 V, -40 C, so the 64 fF of bit 4
settles with a time constant near 0.5 ns. The trim lines are static, so these gates load no clock phase.
Each inverter is minimum size on vddd because it only holds a static complement.} 1080 -480 0 0 0.2 0.2 {}
T {Bit 4} 1080 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MNOWN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -430 0 1 {name=l100 lab=plate4}
C {lab_pin.sym} 1080 -400 0 0 {name=l101 lab=trim4}
C {lab_pin.sym} 1120 -370 0 1 {name=l102 lab=own}
C {lab_pin.sym} 1120 -400 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=MPOWN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 -430 0 1 {name=l104 lab=own}
C {lab_pin.sym} 1230 -400 0 0 {name=l105 lab=trim4b}
C {lab_pin.sym} 1270 -370 0 1 {name=l106 lab=plate4}
C {lab_pin.sym} 1270 -400 0 1 {name=l107 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MNOPP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -430 0 1 {name=l108 lab=plate4}
C {lab_pin.sym} 1380 -400 0 0 {name=l109 lab=trim4b}
C {lab_pin.sym} 1420 -370 0 1 {name=l110 lab=opp}
C {lab_pin.sym} 1420 -400 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -400 0 0 {name=MPOPP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1570 -430 0 1 {name=l112 lab=opp}
C {lab_pin.sym} 1530 -400 0 0 {name=l113 lab=trim4}
C {lab_pin.sym} 1570 -370 0 1 {name=l114 lab=plate4}
C {lab_pin.sym} 1570 -400 0 1 {name=l115 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -400 0 0 {name=MNINV4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 -430 0 1 {name=l116 lab=trim4b}
C {lab_pin.sym} 1730 -400 0 0 {name=l117 lab=trim4}
C {lab_pin.sym} 1770 -370 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1770 -400 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=MPINV4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -430 0 1 {name=l120 lab=vddd}
C {lab_pin.sym} 1880 -400 0 0 {name=l121 lab=trim4}
C {lab_pin.sym} 1920 -370 0 1 {name=l122 lab=trim4b}
C {lab_pin.sym} 1920 -400 0 1 {name=l123 lab=vddd}
T {Bit 3} 1080 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -260 0 0 {name=MNOWN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -290 0 1 {name=l130 lab=plate3}
C {lab_pin.sym} 1080 -260 0 0 {name=l131 lab=trim3}
C {lab_pin.sym} 1120 -230 0 1 {name=l132 lab=own}
C {lab_pin.sym} 1120 -260 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -260 0 0 {name=MPOWN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 -290 0 1 {name=l134 lab=own}
C {lab_pin.sym} 1230 -260 0 0 {name=l135 lab=trim3b}
C {lab_pin.sym} 1270 -230 0 1 {name=l136 lab=plate3}
C {lab_pin.sym} 1270 -260 0 1 {name=l137 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -260 0 0 {name=MNOPP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -290 0 1 {name=l138 lab=plate3}
C {lab_pin.sym} 1380 -260 0 0 {name=l139 lab=trim3b}
C {lab_pin.sym} 1420 -230 0 1 {name=l140 lab=opp}
C {lab_pin.sym} 1420 -260 0 1 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -260 0 0 {name=MPOPP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1570 -290 0 1 {name=l142 lab=opp}
C {lab_pin.sym} 1530 -260 0 0 {name=l143 lab=trim3}
C {lab_pin.sym} 1570 -230 0 1 {name=l144 lab=plate3}
C {lab_pin.sym} 1570 -260 0 1 {name=l145 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -260 0 0 {name=MNINV3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 -290 0 1 {name=l146 lab=trim3b}
C {lab_pin.sym} 1730 -260 0 0 {name=l147 lab=trim3}
C {lab_pin.sym} 1770 -230 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1770 -260 0 1 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -260 0 0 {name=MPINV3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -290 0 1 {name=l150 lab=vddd}
C {lab_pin.sym} 1880 -260 0 0 {name=l151 lab=trim3}
C {lab_pin.sym} 1920 -230 0 1 {name=l152 lab=trim3b}
C {lab_pin.sym} 1920 -260 0 1 {name=l153 lab=vddd}
T {Bit 2} 1080 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=MNOWN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -150 0 1 {name=l160 lab=plate2}
C {lab_pin.sym} 1080 -120 0 0 {name=l161 lab=trim2}
C {lab_pin.sym} 1120 -90 0 1 {name=l162 lab=own}
C {lab_pin.sym} 1120 -120 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -120 0 0 {name=MPOWN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 -150 0 1 {name=l164 lab=own}
C {lab_pin.sym} 1230 -120 0 0 {name=l165 lab=trim2b}
C {lab_pin.sym} 1270 -90 0 1 {name=l166 lab=plate2}
C {lab_pin.sym} 1270 -120 0 1 {name=l167 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MNOPP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -150 0 1 {name=l168 lab=plate2}
C {lab_pin.sym} 1380 -120 0 0 {name=l169 lab=trim2b}
C {lab_pin.sym} 1420 -90 0 1 {name=l170 lab=opp}
C {lab_pin.sym} 1420 -120 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -120 0 0 {name=MPOPP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1570 -150 0 1 {name=l172 lab=opp}
C {lab_pin.sym} 1530 -120 0 0 {name=l173 lab=trim2}
C {lab_pin.sym} 1570 -90 0 1 {name=l174 lab=plate2}
C {lab_pin.sym} 1570 -120 0 1 {name=l175 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -120 0 0 {name=MNINV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 -150 0 1 {name=l176 lab=trim2b}
C {lab_pin.sym} 1730 -120 0 0 {name=l177 lab=trim2}
C {lab_pin.sym} 1770 -90 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1770 -120 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -120 0 0 {name=MPINV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -150 0 1 {name=l180 lab=vddd}
C {lab_pin.sym} 1880 -120 0 0 {name=l181 lab=trim2}
C {lab_pin.sym} 1920 -90 0 1 {name=l182 lab=trim2b}
C {lab_pin.sym} 1920 -120 0 1 {name=l183 lab=vddd}
T {Bit 1} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=MNOWN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -10 0 1 {name=l190 lab=plate1}
C {lab_pin.sym} 1080 20 0 0 {name=l191 lab=trim1}
C {lab_pin.sym} 1120 50 0 1 {name=l192 lab=own}
C {lab_pin.sym} 1120 20 0 1 {name=l193 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 20 0 0 {name=MPOWN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 -10 0 1 {name=l194 lab=own}
C {lab_pin.sym} 1230 20 0 0 {name=l195 lab=trim1b}
C {lab_pin.sym} 1270 50 0 1 {name=l196 lab=plate1}
C {lab_pin.sym} 1270 20 0 1 {name=l197 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 0 {name=MNOPP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -10 0 1 {name=l198 lab=plate1}
C {lab_pin.sym} 1380 20 0 0 {name=l199 lab=trim1b}
C {lab_pin.sym} 1420 50 0 1 {name=l200 lab=opp}
C {lab_pin.sym} 1420 20 0 1 {name=l201 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 20 0 0 {name=MPOPP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1570 -10 0 1 {name=l202 lab=opp}
C {lab_pin.sym} 1530 20 0 0 {name=l203 lab=trim1}
C {lab_pin.sym} 1570 50 0 1 {name=l204 lab=plate1}
C {lab_pin.sym} 1570 20 0 1 {name=l205 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 20 0 0 {name=MNINV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 -10 0 1 {name=l206 lab=trim1b}
C {lab_pin.sym} 1730 20 0 0 {name=l207 lab=trim1}
C {lab_pin.sym} 1770 50 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1770 20 0 1 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 20 0 0 {name=MPINV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -10 0 1 {name=l210 lab=vddd}
C {lab_pin.sym} 1880 20 0 0 {name=l211 lab=trim1}
C {lab_pin.sym} 1920 50 0 1 {name=l212 lab=trim1b}
C {lab_pin.sym} 1920 20 0 1 {name=l213 lab=vddd}
T {Bit 0} 1080 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MNOWN0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 130 0 1 {name=l220 lab=plate0}
C {lab_pin.sym} 1080 160 0 0 {name=l221 lab=trim0}
C {lab_pin.sym} 1120 190 0 1 {name=l222 lab=own}
C {lab_pin.sym} 1120 160 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 160 0 0 {name=MPOWN0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 130 0 1 {name=l224 lab=own}
C {lab_pin.sym} 1230 160 0 0 {name=l225 lab=trim0b}
C {lab_pin.sym} 1270 190 0 1 {name=l226 lab=plate0}
C {lab_pin.sym} 1270 160 0 1 {name=l227 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MNOPP0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 130 0 1 {name=l228 lab=plate0}
C {lab_pin.sym} 1380 160 0 0 {name=l229 lab=trim0b}
C {lab_pin.sym} 1420 190 0 1 {name=l230 lab=opp}
C {lab_pin.sym} 1420 160 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 160 0 0 {name=MPOPP0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1570 130 0 1 {name=l232 lab=opp}
C {lab_pin.sym} 1530 160 0 0 {name=l233 lab=trim0}
C {lab_pin.sym} 1570 190 0 1 {name=l234 lab=plate0}
C {lab_pin.sym} 1570 160 0 1 {name=l235 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 160 0 0 {name=MNINV0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 130 0 1 {name=l236 lab=trim0b}
C {lab_pin.sym} 1730 160 0 0 {name=l237 lab=trim0}
C {lab_pin.sym} 1770 190 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1770 160 0 1 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 160 0 0 {name=MPINV0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 130 0 1 {name=l240 lab=vddd}
C {lab_pin.sym} 1880 160 0 0 {name=l241 lab=trim0}
C {lab_pin.sym} 1920 190 0 1 {name=l242 lab=trim0b}
C {lab_pin.sym} 1920 160 0 1 {name=l243 lab=vddd}
T {X reset PMOS} -160 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -180 0 0 {name=MPRESET l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 -150 0 1 {name=l9r lab=x}
C {lab_pin.sym} -160 -180 0 0 {name=l10r lab=p1b}
C {lab_pin.sym} -120 -210 0 1 {name=l11r lab=vicm}
C {lab_pin.sym} -120 -180 0 1 {name=l12r lab=vdda}
