v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage telescopic OTA} -900 -760 0 0 0.4 0.4 {}
T {Junction areas: 0.34 um contacted diffusion, shared between fingers.
inp and inn are the summing nodes. The side of M1 drives outn.
The cmfb senses sensep and sensen, which are joined to the outputs one level
up, so a loop bench can break every feedback path at the outputs.} -900 -720 0 0 0.2 0.2 {}
C {iopin.sym} -880 -660 0 0 {name=p1 lab=inp}
C {iopin.sym} -880 -630 0 0 {name=p2 lab=inn}
C {iopin.sym} -880 -600 0 0 {name=p3 lab=outp}
C {iopin.sym} -880 -570 0 0 {name=p4 lab=outn}
C {iopin.sym} -840 -600 0 0 {name=p19 lab=sensep}
C {iopin.sym} -840 -570 0 0 {name=p20 lab=sensen}
C {iopin.sym} -880 -540 0 0 {name=p5 lab=p1}
C {iopin.sym} -880 -510 0 0 {name=p6 lab=p1b}
C {iopin.sym} -880 -480 0 0 {name=p7 lab=p2}
C {iopin.sym} -880 -450 0 0 {name=p8 lab=p2b}
C {iopin.sym} -880 -420 0 0 {name=p9 lab=vocm}
C {iopin.sym} -880 -390 0 0 {name=p10 lab=vcmb}
C {iopin.sym} -880 -360 0 0 {name=p11 lab=vctl}
C {iopin.sym} -880 -330 0 0 {name=p12 lab=vbp}
C {iopin.sym} -880 -300 0 0 {name=p13 lab=vbpc}
C {iopin.sym} -880 -270 0 0 {name=p14 lab=vbnc}
C {iopin.sym} -880 -240 0 0 {name=p15 lab=vbn}
C {iopin.sym} -880 -210 0 0 {name=p16 lab=vdda}
C {iopin.sym} -880 -180 0 0 {name=p17 lab=vss}

T {Tail} -500 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -620 0 0 {name=MT l=1u w=736u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X as=130.6p ad=125.1p ps=784.3u pd=751.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -650 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -520 -620 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -480 -590 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -480 -620 0 1 {name=l4 lab=vdda}
T {420 uA, 46 reference units of 16 um;
the extra unit covers its low Vsd} -540 -560 0 0 0.2 0.2 {}

T {Input pair} -500 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -420 0 0 {name=M1 l=0.2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=20.4p ad=17p ps=124.1u pd=103.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -450 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -520 -420 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -480 -390 0 1 {name=l7 lab=c1n}
C {lab_pin.sym} -480 -420 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -420 0 0 {name=M2 l=0.2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=20.4p ad=17p ps=124.1u pd=103.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -450 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -320 -420 0 0 {name=l10 lab=inn}
C {lab_pin.sym} -280 -390 0 1 {name=l11 lab=c1p}
C {lab_pin.sym} -280 -420 0 1 {name=l12 lab=tail}
T {gm near 3 mS for the 2 pF Miller capacitor.
Gate area kept to 20 um2 for the 0.4 pF input budget.
Bulk on the tail to lower the threshold.} -540 -360 0 0 0.2 0.2 {}

T {PMOS cascodes} -100 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=M3 l=0.2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=37.4p ad=34p ps=227.5u pd=206.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -450 0 1 {name=l13 lab=c1n}
C {lab_pin.sym} -120 -420 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} -80 -390 0 1 {name=l15 lab=o1n}
C {lab_pin.sym} -80 -420 0 1 {name=l16 lab=c1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=M4 l=0.2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=37.4p ad=34p ps=227.5u pd=206.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -450 0 1 {name=l17 lab=c1p}
C {lab_pin.sym} 80 -420 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 120 -390 0 1 {name=l19 lab=o1p}
C {lab_pin.sym} 120 -420 0 1 {name=l20 lab=c1p}
T {Twice the input width and bulk on source, for the
smallest Vsd at 1.08 V. Own n-well each.} -140 -360 0 0 0.2 0.2 {}

T {NMOS cascodes} -500 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -180 0 0 {name=M5 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=15.3p ad=13.6p ps=96.1u pd=85.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -210 0 1 {name=l21 lab=o1n}
C {lab_pin.sym} -520 -180 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} -480 -150 0 1 {name=l23 lab=n1n}
C {lab_pin.sym} -480 -180 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=M6 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=15.3p ad=13.6p ps=96.1u pd=85.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -210 0 1 {name=l25 lab=o1p}
C {lab_pin.sym} -320 -180 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} -280 -150 0 1 {name=l27 lab=n1p}
C {lab_pin.sym} -280 -180 0 1 {name=l28 lab=vss}
T {Wide for a low saturation voltage: the stack must
stay 0.1 V under the second-stage Vgs at ff and 125 C} -540 -120 0 0 0.2 0.2 {}

T {NMOS loads, three quarters fixed} -100 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=M7 l=1u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=14.28p ad=12.24p ps=88.8u pd=76.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -210 0 1 {name=l29 lab=n1n}
C {lab_pin.sym} -120 -180 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} -80 -150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -80 -180 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=M8 l=1u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=14.28p ad=12.24p ps=88.8u pd=76.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -210 0 1 {name=l33 lab=n1p}
C {lab_pin.sym} 80 -180 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 120 -150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 -180 0 1 {name=l36 lab=vss}
T {157 uA, 15.75 times the vbn reference} -140 -120 0 0 0.2 0.2 {}

T {NMOS loads, quarter under cmfb} 300 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=M7Q l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=6.12p ad=4.08p ps=38u pd=25.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -210 0 1 {name=l37 lab=n1n}
C {lab_pin.sym} 280 -180 0 0 {name=l38 lab=vq}
C {lab_pin.sym} 320 -150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 -180 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=M8Q l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=6.12p ad=4.08p ps=38u pd=25.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -210 0 1 {name=l41 lab=n1p}
C {lab_pin.sym} 480 -180 0 0 {name=l42 lab=vq}
C {lab_pin.sym} 520 -150 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 -180 0 1 {name=l44 lab=vss}
T {52 uA each. A quarter of the load keeps the
common-mode crossover below the differential one.
L of 0.5 um halves their gate load on vq.} 260 -120 0 0 0.2 0.2 {}

T {Second stage} -500 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 60 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1p ad=3.4p ps=32u pd=21.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 30 0 1 {name=l45 lab=outn}
C {lab_pin.sym} -520 60 0 0 {name=l46 lab=o1n}
C {lab_pin.sym} -480 90 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -480 60 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1p ad=3.4p ps=32u pd=21.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 30 0 1 {name=l49 lab=outp}
C {lab_pin.sym} -320 60 0 0 {name=l50 lab=o1p}
C {lab_pin.sym} -280 90 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l52 lab=vss}
T {Minimum length for its high threshold, and narrow
so its Vgs clears the load stack at ff and 125 C} -540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 60 0 0 {name=M11 l=0.5u w=450u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X as=81.6p ad=76.5p ps=490.9u pd=460.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 30 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} -120 60 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} -80 90 0 1 {name=l55 lab=outn}
C {lab_pin.sym} -80 60 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=M12 l=0.5u w=450u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X as=81.6p ad=76.5p ps=490.9u pd=460.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 30 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 80 60 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 120 90 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 120 60 0 1 {name=l60 lab=vdda}
T {About 460 uA. L of 0.5 um against the 1 um
reference, set by simulation at typical.} -140 120 0 0 0.2 0.2 {}

T {Miller compensation} 300 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CCN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l61 lab=o1n}
C {lab_pin.sym} 300 90 0 0 {name=l62 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=CCP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l63 lab=o1p}
C {lab_pin.sym} 400 90 0 0 {name=l64 lab=zp}
T {2 pF each, from the noise budget} 280 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 60 0 0 {name=RZN w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 30 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 520 90 0 0 {name=l66 lab=zn}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=RZP w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 30 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 620 90 0 0 {name=l68 lab=zp}
T {Nulling resistors, one square (about 300 Ohm with
the contacts) near 1/gm of the second stage} 480 110 0 0 0.2 0.2 {}

T {First-stage short in phase 1} -500 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 280 0 0 {name=MSN l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=8.5p ad=6.8p ps=53.4u pd=42.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 250 0 1 {name=l69 lab=o1n}
C {lab_pin.sym} -520 280 0 0 {name=l70 lab=p1}
C {lab_pin.sym} -480 310 0 1 {name=l71 lab=o1p}
C {lab_pin.sym} -480 280 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 280 0 0 {name=MSP l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=15.3p ad=13.6p ps=96.1u pd=85.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 250 0 1 {name=l73 lab=o1n}
C {lab_pin.sym} -320 280 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} -280 310 0 1 {name=l75 lab=o1p}
C {lab_pin.sym} -280 280 0 1 {name=l76 lab=vdda}
T {At most 400 Ohm at ss, 1.08 V, -40 C, so the reset
time constant with the Miller capacitor stays under 2.7 ns} -540 340 0 0 0.2 0.2 {}

T {Estimated wire loads} 300 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 280 0 0 {name=CWO1N model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 250 0 0 {name=l77 lab=o1n}
C {lab_pin.sym} 300 310 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 280 0 0 {name=CWO1P model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 250 0 0 {name=l79 lab=o1p}
C {lab_pin.sym} 400 310 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 280 0 0 {name=CWZN model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l81 lab=zn}
C {lab_pin.sym} 500 310 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 280 0 0 {name=CWZP model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 250 0 0 {name=l83 lab=zp}
C {lab_pin.sym} 600 310 0 0 {name=l84 lab=vss}
T {Routes of about 100 um at 0.15 fF/um on o1.
The Miller lower plate adds about 5% of 2 pF
to substrate on z.} 280 330 0 0 0.2 0.2 {}

T {Common-mode feedback} 700 -700 0 0 0.25 0.25 {}
C {cmfb.sym} 800 -560 0 0 {name=XCM}
C {lab_pin.sym} 720 -680 0 0 {name=l85 lab=sensep}
C {lab_pin.sym} 720 -660 0 0 {name=l86 lab=sensen}
C {lab_pin.sym} 720 -640 0 0 {name=l87 lab=vctl}
C {lab_pin.sym} 720 -620 0 0 {name=l88 lab=vq}
C {lab_pin.sym} 720 -600 0 0 {name=l89 lab=vocm}
C {lab_pin.sym} 720 -580 0 0 {name=l90 lab=vcmb}
C {lab_pin.sym} 720 -560 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 720 -540 0 0 {name=l92 lab=p1}
C {lab_pin.sym} 720 -520 0 0 {name=l93 lab=p1b}
C {lab_pin.sym} 720 -500 0 0 {name=l94 lab=p2}
C {lab_pin.sym} 720 -480 0 0 {name=l95 lab=p2b}
C {lab_pin.sym} 720 -460 0 0 {name=l96 lab=vdda}
C {lab_pin.sym} 720 -440 0 0 {name=l97 lab=vss}
