v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor network} -760 -900 0 0 0.4 0.4 {}
T {C_S and C_F, side p} -240 -860 0 0 0.25 0.25 {}
T {Unit 0.5 pF, 18.2 um square (1.5 fF/um2 and 40 aF/um). Four units make C_S and two make C_F,
so the 2:1 ratio is exact. Lower plate (c1) on the driven node, upper plate (c0) on the summing node.} -240 -820 0 0 0.2 0.2 {}
T {S1: 28u and 64u at L 0.5u give 447 Ohm
near 0.64 V at ss, 1.08 V, -40 C against 500 Ohm.
The PMOS takes the extra width because p1b has the
stronger driver. Drains on the plate carry the
smaller junction.} -640 -150 0 0 0.18 0.18 {}
T {S2: 15u and 35u give 868 Ohm near 0.63 V
at ss, 1.08 V, -40 C against 1 kOhm. Odd finger
counts load both plates equally.} -400 80 0 0 0.18 0.18 {}
T {S4: 30u and 84u give 374 Ohm near 0.62 V at
ss, 1.08 V, -40 C against 400 Ohm. C_F must be
cleared to 0.03% before p1e falls, and the Miller
capacitor slows that reset. Odd finger counts
load both outputs equally.} 320 80 0 0 0.18 0.18 {}
T {S3: 24u and 128u at L 0.5u, PMOS n-well on vicm,
against 200 Ohm over vicm 0.45 to 0.65 V at vdda
1.08 V and 0.73 to 0.89 V at 1.32 V, at every corner
and supply pairing. The NMOS is off near 0.86 V
with vddd at 1.08 V, so the PMOS carries the top
of the range. The shared drains face the summing node.} 100 -200 0 0 0.18 0.18 {}
T {Wire loads (CW): summing node about 200 um of TopMetal1
to six upper plates, S3, the trim bridge and the OTA gate;
plate about 200 um of Metal3 from S1 and S2 to four lower
plates; output about 200 um of Metal3 from S4 and the OTA
to two lower plates; 0.1 fF/um, 20 fF each.
Lower-plate parasitics (CM): 5% of the MIM, 100 fF on the
plate and 50 fF on the output. Replace both with extracted
values once drawn.} 600 -560 0 0 0.18 0.18 {}
N -860 -230 -630 -230 {}
N -860 230 -630 230 {}
N -680 -330 -630 -330 {}
N -680 -270 -630 -270 {}
N -680 270 -630 270 {}
N -680 330 -630 330 {}
N -630 -400 -630 -330 {}
N -630 -400 -440 -400 {}
N -630 -330 -580 -330 {}
N -630 -270 -630 -230 {}
N -630 -270 -580 -270 {}
N -630 230 -630 270 {}
N -630 270 -580 270 {}
N -630 330 -630 400 {}
N -630 330 -580 330 {}
N -630 400 -440 400 {}
N -440 -400 -440 -370 {}
N -440 -400 -370 -400 {}
N -440 370 -440 400 {}
N -440 400 -370 400 {}
N -370 -400 -370 -370 {}
N -370 -400 -280 -400 {}
N -370 370 -370 400 {}
N -370 400 -280 400 {}
N -330 -30 -280 -30 {}
N -330 30 -280 30 {}
N -280 -400 -280 -30 {}
N -280 -400 -200 -400 {}
N -280 -30 -230 -30 {}
N -280 30 -280 400 {}
N -280 30 -230 30 {}
N -280 400 -200 400 {}
N -200 -640 -200 -610 {}
N -200 -610 -200 -540 {}
N -200 -610 -180 -610 {}
N -200 -540 -200 -470 {}
N -200 -540 -180 -540 {}
N -200 -470 -200 -400 {}
N -200 -470 -180 -470 {}
N -200 -400 -180 -400 {}
N -200 400 -200 470 {}
N -200 400 -180 400 {}
N -200 470 -200 540 {}
N -200 470 -180 470 {}
N -200 540 -200 610 {}
N -200 540 -180 540 {}
N -200 610 -200 640 {}
N -200 610 -180 610 {}
N -120 -610 -100 -610 {}
N -120 -540 -100 -540 {}
N -120 -470 -100 -470 {}
N -120 -400 -100 -400 {}
N -120 400 -100 400 {}
N -120 470 -100 470 {}
N -120 540 -100 540 {}
N -120 610 -100 610 {}
N -100 -640 -100 -610 {}
N -100 -610 -100 -540 {}
N -100 -540 -100 -470 {}
N -100 -470 -100 -400 {}
N -100 -400 -40 -400 {}
N -100 400 -100 470 {}
N -100 400 -40 400 {}
N -100 470 -100 540 {}
N -100 540 -100 610 {}
N -100 610 -100 640 {}
N -90 -260 -40 -260 {}
N -90 -200 -40 -200 {}
N -90 200 -40 200 {}
N -90 260 -40 260 {}
N -40 -400 -40 -260 {}
N -40 -400 0 -400 {}
N -40 -260 10 -260 {}
N -40 -200 -40 0 {}
N -40 -200 10 -200 {}
N -40 0 -40 200 {}
N -40 200 10 200 {}
N -40 260 -40 400 {}
N -40 260 10 260 {}
N -40 400 0 400 {}
N 0 -400 0 -370 {}
N 0 -400 40 -400 {}
N 0 370 0 400 {}
N 0 400 40 400 {}
N 40 -470 40 -400 {}
N 40 -470 70 -470 {}
N 40 -400 70 -400 {}
N 40 400 40 470 {}
N 40 400 70 400 {}
N 40 470 70 470 {}
N 130 -470 160 -470 {}
N 130 -400 160 -400 {}
N 130 400 160 400 {}
N 130 470 160 470 {}
N 160 -470 160 -400 {}
N 160 -400 240 -400 {}
N 160 400 160 470 {}
N 160 400 240 400 {}
N 240 -400 240 -370 {}
N 240 -400 310 -400 {}
N 240 370 240 400 {}
N 240 400 310 400 {}
N 310 -400 310 -370 {}
N 310 -400 420 -400 {}
N 310 370 310 400 {}
N 310 400 420 400 {}
N 370 -30 420 -30 {}
N 370 30 420 30 {}
N 420 -400 420 -30 {}
N 420 -400 560 -400 {}
N 420 -30 470 -30 {}
N 420 30 420 400 {}
N 420 30 470 30 {}
N 420 400 560 400 {}
C {ipin.sym} -860 -230 0 0 {name=p5 lab=inp}
C {ipin.sym} -860 230 0 0 {name=p22 lab=inn}
C {iopin.sym} -200 -640 0 0 {name=p11 lab=plp}
C {iopin.sym} -200 640 0 0 {name=p28 lab=pln}
C {iopin.sym} -100 -640 0 0 {name=p12 lab=sump}
C {iopin.sym} -100 640 0 0 {name=p29 lab=sumn}
C {iopin.sym} 560 -400 0 0 {name=p8 lab=outp}
C {iopin.sym} 560 400 0 0 {name=p25 lab=outn}
C {ipin.sym} -40 0 0 0 {name=p43 lab=vicm}
C {ipin.sym} -1100 -200 0 0 {name=p44 lab=p1}
C {ipin.sym} -1100 -160 0 0 {name=p45 lab=p1b}
C {ipin.sym} -1100 -120 0 0 {name=p46 lab=p1e}
C {ipin.sym} -1100 -80 0 0 {name=p47 lab=p1eb}
C {ipin.sym} -1100 -40 0 0 {name=p48 lab=p2}
C {ipin.sym} -1100 0 0 0 {name=p49 lab=p2b}
C {iopin.sym} -1100 40 0 0 {name=p50 lab=vdda}
C {iopin.sym} -1100 80 0 0 {name=p51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -300 0 0 {name=MN1P l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -300 2 0 {name=MP1P l=0.5u w=88u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X as=20.02p ad=16.72p ps=115.0u pd=92.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 -300 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -300 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -720 -300 0 0 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} -540 -300 0 1 {name=l4 sig_type=std_logic lab=p1b}
C {sg13g2_pr/cap_cpara.sym} -440 -340 0 0 {name=CWPLP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -440 -310 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -370 -340 0 0 {name=CMPLP model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} -370 -310 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 -400 1 0 {name=CSP1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 -470 1 0 {name=CSP2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 -540 1 0 {name=CSP3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 -610 1 0 {name=CSP4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -400 3 0 {name=CFP1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -470 3 0 {name=CFP2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 -340 0 0 {name=CWOUTP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 -310 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 310 -340 0 0 {name=CMOUTP model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 310 -310 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -340 0 0 {name=CWSUMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 -310 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -110 -230 0 0 {name=MN3P l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=5.76p ad=4.56p ps=33.44u pd=25.14u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 -230 2 0 {name=MP3P l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=26.24p ad=24.32p ps=147.3u pd=134.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -90 -230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10 -230 0 0 {name=l15 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -130 -230 0 0 {name=l16 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 50 -230 0 1 {name=l17 sig_type=std_logic lab=p1eb}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 300 2 1 {name=MN1N l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 300 0 1 {name=MP1N l=0.5u w=88u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X as=20.02p ad=16.72p ps=115.0u pd=92.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 300 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -720 300 0 0 {name=l20 sig_type=std_logic lab=p1}
C {lab_pin.sym} -540 300 0 1 {name=l21 sig_type=std_logic lab=p1b}
C {sg13g2_pr/cap_cpara.sym} -440 340 2 0 {name=CWPLN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -440 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -370 340 2 0 {name=CMPLN model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} -370 310 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 400 1 0 {name=CSN1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 470 1 0 {name=CSN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 540 1 0 {name=CSN3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 610 1 0 {name=CSN4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 400 3 0 {name=CFN1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 470 3 0 {name=CFN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 340 2 0 {name=CWOUTN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 310 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 310 340 2 0 {name=CMOUTN model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 310 310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 340 2 0 {name=CWSUMN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -110 230 2 1 {name=MN3N l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=5.76p ad=4.56p ps=33.44u pd=25.14u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 230 0 1 {name=MP3N l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=26.24p ad=24.32p ps=147.3u pd=134.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -90 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10 230 0 0 {name=l32 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -130 230 0 0 {name=l33 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 50 230 0 1 {name=l34 sig_type=std_logic lab=p1eb}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 0 0 0 {name=MN2 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=3.6p ad=3.6p ps=21.44u pd=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -210 0 0 1 {name=MP2 l=0.5u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=9.9p ad=9.9p ps=56.8u pd=56.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -330 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 0 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -370 0 0 0 {name=l37 sig_type=std_logic lab=p2}
C {lab_pin.sym} -190 0 0 1 {name=l38 sig_type=std_logic lab=p2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=MN4 l=0.5u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=6.6p ad=6.6p ps=38.2u pd=38.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 0 0 1 {name=MP4 l=0.5u w=105u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X as=22.2p ad=22.2p ps=123.7u pd=123.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 330 0 0 0 {name=l41 sig_type=std_logic lab=p1}
C {lab_pin.sym} 510 0 0 1 {name=l42 sig_type=std_logic lab=p1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -240 0 0 {name=MD3PN l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.88p ad=2.28p ps=16.72u pd=12.57u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -270 0 1 {name=ld1 sig_type=std_logic lab=sump}
C {lab_pin.sym} 400 -210 0 1 {name=ld2 sig_type=std_logic lab=sump}
C {lab_pin.sym} 360 -240 0 0 {name=ld3 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 400 -240 0 1 {name=ld4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -240 2 0 {name=MD3PP l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=13.12p ad=12.16p ps=73.65u pd=67.05u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -270 0 0 {name=ld5 sig_type=std_logic lab=sump}
C {lab_pin.sym} 500 -210 0 0 {name=ld6 sig_type=std_logic lab=sump}
C {lab_pin.sym} 540 -240 0 1 {name=ld7 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 500 -240 0 0 {name=ld8 sig_type=std_logic lab=vicm}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 2 1 {name=MD3NN l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.88p ad=2.28p ps=16.72u pd=12.57u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 270 0 1 {name=ld9 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 400 210 0 1 {name=ld10 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 360 240 0 0 {name=ld11 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 400 240 0 1 {name=ld12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 1 {name=MD3NP l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=13.12p ad=12.16p ps=73.65u pd=67.05u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 270 0 0 {name=ld13 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 500 210 0 0 {name=ld14 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 540 240 0 1 {name=ld15 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 500 240 0 0 {name=ld16 sig_type=std_logic lab=vicm}
T {S3 dummies: half the width of each S3 device, source and drain on the
summing node, clocked opposite to it. When p1e falls each takes up the
channel and overlap charge that its S3 device gives the summing node,
which otherwise lifts the common mode there by about 0.15 V at tt.} 300 -160 0 0 0.18 0.18 {}
