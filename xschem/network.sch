v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor network} -760 -560 0 0 0.4 0.4 {}
T {C_S, side p} 0 -420 0 0 0.25 0.25 {}
T {C_F, side p} 400 -420 0 0 0.25 0.25 {}
T {C_S, side n} 0 240 0 0 0.25 0.25 {}
T {C_F, side n} 400 240 0 0 0.25 0.25 {}
T {Unit 0.5 pF, 18.2 um square (1.5 fF/um2 and 40 aF/um).
Four units make C_S and two make C_F, so the 2:1 ratio is exact.
Lower plate (c1) on the driven node, upper plate (c0) on the summing node.} 0 -500 0 0 0.2 0.2 {}
C {ipin.sym} -740 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -740 -410 0 0 {name=p2 lab=inn}
C {iopin.sym} -700 -380 0 0 {name=p3 lab=plp}
C {iopin.sym} -700 -350 0 0 {name=p4 lab=pln}
C {iopin.sym} -700 -320 0 0 {name=p5 lab=sump}
C {iopin.sym} -700 -290 0 0 {name=p6 lab=sumn}
C {iopin.sym} -700 -260 0 0 {name=p7 lab=outp}
C {iopin.sym} -700 -230 0 0 {name=p8 lab=outn}
C {ipin.sym} -740 -200 0 0 {name=p9 lab=vicm}
C {ipin.sym} -740 -170 0 0 {name=p10 lab=p1}
C {ipin.sym} -740 -140 0 0 {name=p11 lab=p1b}
C {ipin.sym} -740 -110 0 0 {name=p12 lab=p1e}
C {ipin.sym} -740 -95 0 0 {name=p17 lab=p1eb}
C {ipin.sym} -740 -80 0 0 {name=p13 lab=p2}
C {ipin.sym} -740 -50 0 0 {name=p14 lab=p2b}
C {iopin.sym} -700 -20 0 0 {name=p15 lab=vdda}
C {iopin.sym} -700 10 0 0 {name=p16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -360 0 0 {name=CSP1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -390 0 0 {name=l1 lab=sump}
C {lab_pin.sym} 0 -330 0 0 {name=l2 lab=plp}
C {sg13g2_pr/cap_cmim.sym} 80 -360 0 0 {name=CSP2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -390 0 0 {name=l3 lab=sump}
C {lab_pin.sym} 80 -330 0 0 {name=l4 lab=plp}
C {sg13g2_pr/cap_cmim.sym} 160 -360 0 0 {name=CSP3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -390 0 0 {name=l5 lab=sump}
C {lab_pin.sym} 160 -330 0 0 {name=l6 lab=plp}
C {sg13g2_pr/cap_cmim.sym} 240 -360 0 0 {name=CSP4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -390 0 0 {name=l7 lab=sump}
C {lab_pin.sym} 240 -330 0 0 {name=l8 lab=plp}
C {sg13g2_pr/cap_cmim.sym} 400 -360 0 0 {name=CFP1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -390 0 0 {name=l9 lab=sump}
C {lab_pin.sym} 400 -330 0 0 {name=l10 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 480 -360 0 0 {name=CFP2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -390 0 0 {name=l11 lab=sump}
C {lab_pin.sym} 480 -330 0 0 {name=l12 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CSN1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=sumn}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=pln}
C {sg13g2_pr/cap_cmim.sym} 80 300 0 0 {name=CSN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 270 0 0 {name=l15 lab=sumn}
C {lab_pin.sym} 80 330 0 0 {name=l16 lab=pln}
C {sg13g2_pr/cap_cmim.sym} 160 300 0 0 {name=CSN3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=l17 lab=sumn}
C {lab_pin.sym} 160 330 0 0 {name=l18 lab=pln}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=CSN4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l19 lab=sumn}
C {lab_pin.sym} 240 330 0 0 {name=l20 lab=pln}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CFN1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l21 lab=sumn}
C {lab_pin.sym} 400 330 0 0 {name=l22 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=CFN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l23 lab=sumn}
C {lab_pin.sym} 480 330 0 0 {name=l24 lab=outn}
T {S1, side p} -320 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -170 0 0 {name=MN1P l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -300 -200 0 1 {name=l25 lab=plp}
C {lab_pin.sym} -340 -170 0 0 {name=l26 lab=p1}
C {lab_pin.sym} -300 -140 0 1 {name=l27 lab=inp}
C {lab_pin.sym} -300 -170 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -170 0 0 {name=MP1P l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 -200 0 1 {name=l29 lab=inp}
C {lab_pin.sym} -160 -170 0 0 {name=l30 lab=p1b}
C {lab_pin.sym} -120 -140 0 1 {name=l31 lab=plp}
C {lab_pin.sym} -120 -170 0 1 {name=l32 lab=vdda}
T {28u and 64u at L 0.5u give 447 Ohm near 0.64 V at ss, 1.08 V, -40 C
against 500 Ohm. The PMOS takes the extra width because p1b
has the stronger driver. Drains on plp carry the smaller junction.} -360 -120 0 0 0.2 0.2 {}
T {S1, side n} -320 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 170 0 0 {name=MN1N l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -300 140 0 1 {name=l53 lab=pln}
C {lab_pin.sym} -340 170 0 0 {name=l54 lab=p1}
C {lab_pin.sym} -300 200 0 1 {name=l55 lab=inn}
C {lab_pin.sym} -300 170 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 170 0 0 {name=MP1N l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 140 0 1 {name=l57 lab=inn}
C {lab_pin.sym} -160 170 0 0 {name=l58 lab=p1b}
C {lab_pin.sym} -120 200 0 1 {name=l59 lab=pln}
C {lab_pin.sym} -120 170 0 1 {name=l60 lab=vdda}
T {Same sizes as side p} -360 220 0 0 0.2 0.2 {}
T {S3, side p} 580 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -170 0 0 {name=MN3P l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -200 0 1 {name=l33 lab=sump}
C {lab_pin.sym} 580 -170 0 0 {name=l34 lab=p1e}
C {lab_pin.sym} 620 -140 0 1 {name=l35 lab=vicm}
C {lab_pin.sym} 620 -170 0 1 {name=l36 lab=vss}
T {16u gives 157 Ohm at 0.30 V at ss, 1.08 V, -40 C against 200 Ohm,
and keeps p1e near 0.2 pF for both sides. L 0.5u because the
signal sits on the 0.3 V edge of the long-channel range.
The shared drain faces the summing node. At ss, 125 C it reads
293 Ohm, which the 2.0 ns input time constant still absorbs.} 560 -120 0 0 0.2 0.2 {}
T {S3, side n} 580 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 170 0 0 {name=MN3N l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 140 0 1 {name=l61 lab=sumn}
C {lab_pin.sym} 580 170 0 0 {name=l62 lab=p1e}
C {lab_pin.sym} 620 200 0 1 {name=l63 lab=vicm}
C {lab_pin.sym} 620 170 0 1 {name=l64 lab=vss}
T {Same size as side p} 560 220 0 0 0.2 0.2 {}
T {S2} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 10 0 0 {name=MN2 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=3.6p ad=3.6p ps=21.44u pd=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -20 0 1 {name=l37 lab=plp}
C {lab_pin.sym} -20 10 0 0 {name=l38 lab=p2}
C {lab_pin.sym} 20 40 0 1 {name=l39 lab=pln}
C {lab_pin.sym} 20 10 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 10 0 0 {name=MP2 l=0.5u w=35u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=7.7p ad=7.7p ps=44.2u pd=44.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -20 0 1 {name=l41 lab=plp}
C {lab_pin.sym} 160 10 0 0 {name=l42 lab=p2b}
C {lab_pin.sym} 200 40 0 1 {name=l43 lab=pln}
C {lab_pin.sym} 200 10 0 1 {name=l44 lab=vdda}
T {15u and 35u give 868 Ohm near 0.63 V at ss, 1.08 V, -40 C
against 1 kOhm. Odd finger counts load both plates equally.} -40 60 0 0 0.2 0.2 {}
T {S4} 400 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 10 0 0 {name=MN4 l=0.5u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=6.6p ad=6.6p ps=38.2u pd=38.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -20 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 380 10 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 420 40 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 420 10 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 10 0 0 {name=MP4 l=0.5u w=84u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X as=17.76p ad=17.76p ps=98.96u pd=98.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -20 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 560 10 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} 600 40 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 600 10 0 1 {name=l52 lab=vdda}
T {30u and 84u give 374 Ohm near 0.62 V at ss, 1.08 V, -40 C against
400 Ohm. C_F must be cleared to 0.03% before p1e falls, and the Miller
capacitor slows that reset. Odd finger counts load both outputs equally.} 360 60 0 0 0.2 0.2 {}
T {Estimated parasitics} 700 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 720 -360 0 0 {name=CWSUMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 -390 0 0 {name=l65 lab=sump}
C {lab_pin.sym} 720 -330 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 300 0 0 {name=CWSUMN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l67 lab=sumn}
C {lab_pin.sym} 720 330 0 0 {name=l68 lab=vss}
T {Summing node wire: about 200 um of
TopMetal1 to six upper plates, S3, the
trim bridge and the OTA gate, 0.1 fF/um} 760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -360 0 0 {name=CWPLP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 -390 0 0 {name=l69 lab=plp}
C {lab_pin.sym} 960 -330 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 300 0 0 {name=CWPLN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 270 0 0 {name=l71 lab=pln}
C {lab_pin.sym} 960 330 0 0 {name=l72 lab=vss}
T {Input plate wire: about 200 um
of Metal3 from S1 and S2 to the
four lower plates, 0.1 fF/um} 1000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -360 0 0 {name=CWOUTP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -390 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1200 -330 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CWOUTN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1200 330 0 0 {name=l76 lab=vss}
T {Output wire: about 200 um of
Metal3 from S4 and the OTA to
two lower plates, 0.1 fF/um} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -180 0 0 {name=CMPLP model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 960 -210 0 0 {name=l77 lab=plp}
C {lab_pin.sym} 960 -150 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 120 0 0 {name=CMPLN model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 960 90 0 0 {name=l79 lab=pln}
C {lab_pin.sym} 960 150 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -180 0 0 {name=CMOUTP model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1200 -150 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=CMOUTN model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 1200 150 0 0 {name=l84 lab=vss}
T {Lower-plate parasitic to substrate, taken as 5% of the MIM
(100 fF under C_S, 50 fF under C_F) because the cap_cmim model
leaves it out. Replace it with extracted values once drawn.} 960 -280 0 0 0.2 0.2 {}
T {S3 PMOS, side p} 760 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -170 0 0 {name=MP3P l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -140 0 1 {name=lMP3Pd lab=sump}
C {lab_pin.sym} 760 -170 0 0 {name=lMP3Pg lab=p1eb}
C {lab_pin.sym} 800 -200 0 1 {name=lMP3Ps lab=vicm}
C {lab_pin.sym} 800 -170 0 1 {name=lMP3Pb lab=vdda}
T {S3 PMOS, side n} 760 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 170 0 0 {name=MP3N l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 200 0 1 {name=lMP3Nd lab=sumn}
C {lab_pin.sym} 760 170 0 0 {name=lMP3Ng lab=p1eb}
C {lab_pin.sym} 800 140 0 1 {name=lMP3Ns lab=vicm}
C {lab_pin.sym} 800 170 0 1 {name=lMP3Nb lab=vdda}
T {64u passes vicm up to 0.86 V, where the NMOS
is off with vddd at 1.08 V.} 740 -120 0 0 0.2 0.2 {}
