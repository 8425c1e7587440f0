v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage telescopic OTA} -900 -1000 0 0 0.4 0.4 {}
T {Side n (left) is driven by inp and gives outn; side p is its mirror image.} -900 -960 0 0 0.2 0.2 {}
T {The cmfb senses sensep and sensen, which the level above joins to the outputs.} -900 -930 0 0 0.2 0.2 {}
C {iopin.sym} -1100 -880 0 0 {name=p1 lab=inp}
C {iopin.sym} -1100 -850 0 0 {name=p2 lab=inn}
C {iopin.sym} -1100 -820 0 0 {name=p3 lab=outp}
C {iopin.sym} -1100 -790 0 0 {name=p4 lab=outn}
C {iopin.sym} -1100 -760 0 0 {name=p5 lab=sensep}
C {iopin.sym} -1100 -730 0 0 {name=p6 lab=sensen}
C {iopin.sym} -1100 -700 0 0 {name=p7 lab=p1}
C {iopin.sym} -1100 -670 0 0 {name=p8 lab=p1b}
C {iopin.sym} -1100 -640 0 0 {name=p9 lab=p2}
C {iopin.sym} -1100 -610 0 0 {name=p10 lab=p2b}
C {iopin.sym} -1100 -580 0 0 {name=p11 lab=vocm}
C {iopin.sym} -1100 -550 0 0 {name=p12 lab=vcmb}
C {iopin.sym} -1100 -520 0 0 {name=p13 lab=vctl}
C {iopin.sym} -1100 -490 0 0 {name=p14 lab=vbp}
C {iopin.sym} -1100 -460 0 0 {name=p15 lab=vbpc}
C {iopin.sym} -1100 -430 0 0 {name=p16 lab=vbnc}
C {iopin.sym} -1100 -400 0 0 {name=p17 lab=vbn}
C {iopin.sym} -1100 -370 0 0 {name=p18 lab=vdda}
C {iopin.sym} -1100 -340 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -760 0 0 {name=MT l=1u w=1280u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X as=223p ad=217.6p ps=1340u pd=1307u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail: 1280/1, 40 units of the vbp diode,
L 1 um for common-mode rejection only} 10 -724 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -790 0 1 {name=l20 lab=vdda}
C {lab_pin.sym} 0 -760 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} -40 -760 0 0 {name=l22 lab=vbp}
N 0 -730 0 -700 {lab=}
C {lab_wire.sym} 0 -700 0 0 {name=l23 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -640 0 0 {name=M1 l=0.35u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=37.4p ad=34p ps=227.5u pd=206.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input: 200/0.35, near weak inversion for
saturation voltage and gm; gate kept near 0.5 pF} -190 -604 0 0 0.15 0.15 {}
C {lab_pin.sym} -240 -640 0 0 {name=l24 lab=inp}
N -200 -700 0 -700 {lab=}
N -200 -700 -200 -670 {lab=}
N -200 -670 -200 -640 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -540 0 0 {name=M3 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X as=71.4p ad=68p ps=434.3u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS cascode: 400/0.5, gm*ro about 40,
bulk on source} -190 -504 0 0 0.15 0.15 {}
C {lab_pin.sym} -240 -540 0 0 {name=l25 lab=vbpc}
N -200 -610 -200 -570 {lab=}
N -200 -570 -200 -540 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -420 0 0 {name=M5 l=1u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X as=71.4p ad=68p ps=434.28u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NMOS cascode: 400/1; at L 2 um its gate capacitance on n1
put a pole near 60 MHz into the common-mode loop} -190 -384 0 0 0.15 0.15 {}
C {lab_pin.sym} -240 -420 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} -200 -420 0 1 {name=l27 lab=vss}
N -200 -510 -200 -480 {lab=}
N -200 -480 -200 -450 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -320 0 0 {name=M7 l=4u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X as=139.4p ad=136p ps=847.88u pd=827.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {load: 800/4, three quarters of the
half tail, L 4 um sets the output resistance} -190 -284 0 0 0.15 0.15 {}
C {lab_pin.sym} -240 -320 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} -200 -320 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -200 -290 0 1 {name=l30 lab=vss}
N -200 -390 -200 -370 {lab=}
N -200 -370 -200 -350 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -320 0 0 {name=M7Q l=0.5u w=33.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=6.834p ad=5.695p ps=44.28u pd=36.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {quarter load 33.5/0.5 on vq, ten fingers of 3.35 um
as in the vcmb replica; L 0.5 um keeps the vq pole
above the common-mode crossover} -420 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} -340 -320 0 0 {name=l31 lab=vq}
C {lab_pin.sym} -300 -320 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -300 -290 0 1 {name=l33 lab=vss}
N -300 -350 -300 -370 {lab=}
N -300 -370 -200 -370 {lab=}
N -200 -480 -380 -480 {lab=}
N -380 -480 -460 -480 {lab=}
N -460 -480 -560 -480 {lab=}
C {sg13g2_pr/cap_cmim.sym} -460 -420 0 0 {name=CCN model=cap_cmim w=23.3e-6 l=23.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 -420 0 0 {name=CCN2 model=cap_cmim w=23.3e-6 l=23.3e-6 m=1 spiceprefix=X}
N -460 -450 -400 -450 {lab=}
N -460 -390 -400 -390 {lab=}
T {Miller 1.65 pF as two 23.3 um
units, the largest MIM the layout draws} -440 -384 0 0 0.15 0.15 {}
N -460 -480 -460 -450 {lab=}
N -460 -390 -460 -380 {lab=}
N -460 -380 -490 -380 {lab=}
N -490 -380 -520 -380 {lab=}
C {sg13g2_pr/rppd.sym} -520 -410 0 0 {name=RZN w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling 1 kOhm, zero in the left half-plane} -640 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -320 0 1 {name=M9 l=1.2u w=76u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=15.504p ad=12.92p ps=95.28u pd=79.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {second stage 76/1.2: Vgs at the middle of
the window at 125 C between ss and ff, L for gain} -900 -250 0 0 0.15 0.15 {}
N -560 -480 -560 -320 {lab=}
C {lab_pin.sym} -600 -320 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -600 -290 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -560 0 1 {name=M11 l=1u w=1600u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X as=277.4p ad=272p ps=1667u pd=1634u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {source 1600/1 on vbp, 500 uA} -900 -640 0 0 0.15 0.15 {}
C {lab_pin.sym} -560 -560 0 1 {name=l38 lab=vbp}
C {lab_pin.sym} -600 -590 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} -600 -560 0 0 {name=l40 lab=vdda}
N -600 -530 -600 -440 {lab=}
N -600 -440 -600 -350 {lab=}
N -600 -440 -520 -440 {lab=}
C {lab_pin.sym} -600 -440 0 0 {name=l41 lab=outn}
C {lab_wire.sym} -200 -570 0 0 {name=l42 lab=c1n}
C {lab_wire.sym} -200 -480 0 0 {name=l43 lab=o1n}
C {lab_wire.sym} -200 -370 0 0 {name=l44 lab=n1n}
C {lab_wire.sym} -490 -380 0 0 {name=l45 lab=zn}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -640 0 1 {name=M2 l=0.35u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=37.4p ad=34p ps=227.5u pd=206.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 240 -640 0 1 {name=l46 lab=inn}
N 0 -700 200 -700 {lab=}
N 200 -700 200 -670 {lab=}
N 200 -670 200 -640 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -540 0 1 {name=M4 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X as=71.4p ad=68p ps=434.3u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 240 -540 0 1 {name=l47 lab=vbpc}
N 200 -610 200 -570 {lab=}
N 200 -570 200 -540 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -420 0 1 {name=M6 l=1u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X as=71.4p ad=68p ps=434.28u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 240 -420 0 1 {name=l48 lab=vbnc}
C {lab_pin.sym} 200 -420 0 0 {name=l49 lab=vss}
N 200 -510 200 -480 {lab=}
N 200 -480 200 -450 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -320 0 1 {name=M8 l=4u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X as=139.4p ad=136p ps=847.88u pd=827.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 240 -320 0 1 {name=l50 lab=vbn}
C {lab_pin.sym} 200 -320 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 200 -290 0 0 {name=l52 lab=vss}
N 200 -390 200 -370 {lab=}
N 200 -370 200 -350 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -320 0 1 {name=M8Q l=0.5u w=33.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=6.834p ad=5.695p ps=44.28u pd=36.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -320 0 1 {name=l53 lab=vq}
C {lab_pin.sym} 300 -320 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 300 -290 0 0 {name=l55 lab=vss}
N 300 -350 300 -370 {lab=}
N 300 -370 200 -370 {lab=}
N 200 -480 380 -480 {lab=}
N 380 -480 460 -480 {lab=}
N 460 -480 560 -480 {lab=}
C {sg13g2_pr/cap_cmim.sym} 460 -420 0 0 {name=CCP model=cap_cmim w=23.3e-6 l=23.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CCP2 model=cap_cmim w=23.3e-6 l=23.3e-6 m=1 spiceprefix=X}
N 460 -450 400 -450 {lab=}
N 460 -390 400 -390 {lab=}
N 460 -480 460 -450 {lab=}
N 460 -390 460 -380 {lab=}
N 460 -380 490 -380 {lab=}
N 490 -380 520 -380 {lab=}
C {sg13g2_pr/rppd.sym} 520 -410 0 0 {name=RZP w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -320 0 0 {name=M10 l=1.2u w=76u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=15.504p ad=12.92p ps=95.28u pd=79.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 560 -480 560 -320 {lab=}
C {lab_pin.sym} 600 -320 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 600 -290 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -560 0 0 {name=M12 l=1u w=1600u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X as=277.4p ad=272p ps=1667u pd=1634u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 -560 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 600 -590 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 600 -560 0 1 {name=l62 lab=vdda}
N 600 -530 600 -440 {lab=}
N 600 -440 600 -350 {lab=}
N 600 -440 520 -440 {lab=}
C {lab_pin.sym} 600 -440 0 1 {name=l63 lab=outp}
C {lab_wire.sym} 200 -570 0 0 {name=l64 lab=c1p}
C {lab_wire.sym} 200 -480 0 0 {name=l65 lab=o1p}
C {lab_wire.sym} 200 -370 0 0 {name=l66 lab=n1p}
C {lab_wire.sym} 490 -380 0 0 {name=l67 lab=zp}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -420 0 0 {name=MSN l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=10.2p ad=8.5p ps=64.08u pd=53.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -420 0 0 {name=l68 lab=p1}
C {lab_pin.sym} -40 -420 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -420 0 0 {name=MSP l=0.5u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=18.7p ad=17p ps=117.48u pd=106.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 -420 0 0 {name=l70 lab=p1b}
C {lab_pin.sym} 80 -420 0 1 {name=l71 lab=vdda}
N -200 -480 -40 -480 {lab=}
N -40 -480 80 -480 {lab=}
N -40 -480 -40 -450 {lab=}
N 80 -480 80 -450 {lab=}
N -40 -390 -40 -370 {lab=}
N 80 -390 80 -370 {lab=}
N -40 -370 80 -370 {lab=}
N 80 -370 140 -370 {lab=}
N 140 -370 140 -480 {lab=}
N 140 -480 200 -480 {lab=}
T {first-stage short in phase 1,
L 0.5 um for 400 Ohm at ss, -40 C} -60 -340 0 0 0.15 0.15 {}
C {cmfb.sym} 0 120 0 0 {name=XCM}
C {lab_pin.sym} -80 0 0 0 {name=l72 lab=sensep}
C {lab_pin.sym} -80 20 0 0 {name=l73 lab=sensen}
C {lab_pin.sym} -80 40 0 0 {name=l74 lab=vctl}
C {lab_pin.sym} -80 60 0 0 {name=l75 lab=vq}
C {lab_pin.sym} -80 80 0 0 {name=l76 lab=vocm}
C {lab_pin.sym} -80 100 0 0 {name=l77 lab=vcmb}
C {lab_pin.sym} -80 120 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} -80 140 0 0 {name=l79 lab=p1}
C {lab_pin.sym} -80 160 0 0 {name=l80 lab=p1b}
C {lab_pin.sym} -80 180 0 0 {name=l81 lab=p2}
C {lab_pin.sym} -80 200 0 0 {name=l82 lab=p2b}
C {lab_pin.sym} -80 220 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} -80 240 0 0 {name=l84 lab=vss}
T {first-stage short 50u and 100u at L 0.5u:
under 400 Ohm over 0.40 to 0.70 V at ss, -40 C
with vddd 1.08 V and vdda 1.32 V} -120 -560 0 0 0.15 0.15 {}
