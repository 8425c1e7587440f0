v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -900 -1000 0 0 0.4 0.4 {}
T {The refresh capacitors take vcmb - vocm in phase 1 and are placed across the sense capacitors in phase 2.} -900 -960 0 0 0.2 0.2 {}
C {iopin.sym} -1100 -880 0 0 {name=p1 lab=outp}
C {iopin.sym} -1100 -850 0 0 {name=p2 lab=outn}
C {iopin.sym} -1100 -820 0 0 {name=p3 lab=vctl}
C {iopin.sym} -1100 -790 0 0 {name=p4 lab=vq}
C {iopin.sym} -1100 -760 0 0 {name=p5 lab=vocm}
C {iopin.sym} -1100 -730 0 0 {name=p6 lab=vcmb}
C {iopin.sym} -1100 -700 0 0 {name=p7 lab=vbp}
C {iopin.sym} -1100 -670 0 0 {name=p8 lab=p1}
C {iopin.sym} -1100 -640 0 0 {name=p9 lab=p1b}
C {iopin.sym} -1100 -610 0 0 {name=p10 lab=p2}
C {iopin.sym} -1100 -580 0 0 {name=p11 lab=p2b}
C {iopin.sym} -1100 -550 0 0 {name=p12 lab=vdda}
C {iopin.sym} -1100 -520 0 0 {name=p13 lab=vss}
N -240 -460 -140 -460 {lab=}
N -140 -460 0 -460 {lab=}
N 0 -460 160 -460 {lab=}
N 160 -460 260 -460 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -400 0 0 {name=MNBP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -240 -460 -240 -430 {lab=}
C {lab_pin.sym} -240 -370 0 1 {name=l14 lab=vcmb}
C {lab_pin.sym} -280 -400 0 0 {name=l15 lab=p1}
C {lab_pin.sym} -240 -400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=MPBP1 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -140 -460 -140 -430 {lab=}
C {lab_pin.sym} -140 -370 0 1 {name=l17 lab=vcmb}
C {lab_pin.sym} -180 -400 0 0 {name=l18 lab=p1b}
C {lab_pin.sym} -140 -400 0 1 {name=l19 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -400 0 0 {name=MNBP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 -460 160 -430 {lab=}
C {lab_pin.sym} 160 -370 0 1 {name=l20 lab=vctl}
C {lab_pin.sym} 120 -400 0 0 {name=l21 lab=p2}
C {lab_pin.sym} 160 -400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -400 0 0 {name=MPBP2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 260 -460 260 -430 {lab=}
C {lab_pin.sym} 260 -370 0 1 {name=l23 lab=vctl}
C {lab_pin.sym} 220 -400 0 0 {name=l24 lab=p2b}
C {lab_pin.sym} 260 -400 0 1 {name=l25 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CREFP model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
N 0 -460 0 -430 {lab=}
N 0 -370 0 -340 {lab=}
N -240 -340 -140 -340 {lab=}
N -140 -340 0 -340 {lab=}
N 0 -340 160 -340 {lab=}
N 160 -340 260 -340 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -280 0 0 {name=MNAP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -240 -340 -240 -310 {lab=}
C {lab_pin.sym} -240 -250 0 1 {name=l26 lab=vocm}
C {lab_pin.sym} -280 -280 0 0 {name=l27 lab=p1}
C {lab_pin.sym} -240 -280 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -280 0 0 {name=MPAP1 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -140 -340 -140 -310 {lab=}
C {lab_pin.sym} -140 -250 0 1 {name=l29 lab=vocm}
C {lab_pin.sym} -180 -280 0 0 {name=l30 lab=p1b}
C {lab_pin.sym} -140 -280 0 1 {name=l31 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -280 0 0 {name=MNAP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 -340 160 -310 {lab=}
C {lab_pin.sym} 160 -250 0 1 {name=l32 lab=outp}
C {lab_pin.sym} 120 -280 0 0 {name=l33 lab=p2}
C {lab_pin.sym} 160 -280 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -280 0 0 {name=MPAP2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 260 -340 260 -310 {lab=}
C {lab_pin.sym} 260 -250 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 220 -280 0 0 {name=l36 lab=p2b}
C {lab_pin.sym} 260 -280 0 1 {name=l37 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 480 -400 0 0 {name=CSENSEP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 1 {name=l38 lab=vctl}
C {lab_pin.sym} 480 -370 0 1 {name=l39 lab=outp}
N -240 -100 -140 -100 {lab=}
N -140 -100 0 -100 {lab=}
N 0 -100 160 -100 {lab=}
N 160 -100 260 -100 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -40 0 0 {name=MNBN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -240 -100 -240 -70 {lab=}
C {lab_pin.sym} -240 -10 0 1 {name=l40 lab=vcmb}
C {lab_pin.sym} -280 -40 0 0 {name=l41 lab=p1}
C {lab_pin.sym} -240 -40 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -40 0 0 {name=MPBN1 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -140 -100 -140 -70 {lab=}
C {lab_pin.sym} -140 -10 0 1 {name=l43 lab=vcmb}
C {lab_pin.sym} -180 -40 0 0 {name=l44 lab=p1b}
C {lab_pin.sym} -140 -40 0 1 {name=l45 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -40 0 0 {name=MNBN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 -100 160 -70 {lab=}
C {lab_pin.sym} 160 -10 0 1 {name=l46 lab=vctl}
C {lab_pin.sym} 120 -40 0 0 {name=l47 lab=p2}
C {lab_pin.sym} 160 -40 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -40 0 0 {name=MPBN2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 260 -100 260 -70 {lab=}
C {lab_pin.sym} 260 -10 0 1 {name=l49 lab=vctl}
C {lab_pin.sym} 220 -40 0 0 {name=l50 lab=p2b}
C {lab_pin.sym} 260 -40 0 1 {name=l51 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=CREFN model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
N 0 -100 0 -70 {lab=}
N 0 -10 0 20 {lab=}
N -240 20 -140 20 {lab=}
N -140 20 0 20 {lab=}
N 0 20 160 20 {lab=}
N 160 20 260 20 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 80 0 0 {name=MNAN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -240 20 -240 50 {lab=}
C {lab_pin.sym} -240 110 0 1 {name=l52 lab=vocm}
C {lab_pin.sym} -280 80 0 0 {name=l53 lab=p1}
C {lab_pin.sym} -240 80 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 80 0 0 {name=MPAN1 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -140 20 -140 50 {lab=}
C {lab_pin.sym} -140 110 0 1 {name=l55 lab=vocm}
C {lab_pin.sym} -180 80 0 0 {name=l56 lab=p1b}
C {lab_pin.sym} -140 80 0 1 {name=l57 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 80 0 0 {name=MNAN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 20 160 50 {lab=}
C {lab_pin.sym} 160 110 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 120 80 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 160 80 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 80 0 0 {name=MPAN2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 260 20 260 50 {lab=}
C {lab_pin.sym} 260 110 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 220 80 0 0 {name=l62 lab=p2b}
C {lab_pin.sym} 260 80 0 1 {name=l63 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 480 -40 0 0 {name=CSENSEN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -70 0 1 {name=l64 lab=vctl}
C {lab_pin.sym} 480 -10 0 1 {name=l65 lab=outn}
T {switches 1/0.5 and 3/0.5 um: under 20 kOhm from 0.3 to 0.85 V at ss, -40 C with vddd 1.08 V} -300 -560 0 0 0.15 0.15 {}
T {C_sense 200 fF, C_R 240 fF: a fifth of the error refreshed each cycle} 420 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=MPCTL l=0.5u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=6.12p ad=5.1p ps=40.08u pd=33.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {control 60/1: saturated at every corner
because its drain sits a Vgs above vss;
ten fingers of 6 um as in the vcmb replica} 730 -384 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -450 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 720 -420 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 680 -420 0 0 {name=l68 lab=vctl}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MNDIODE l=0.5u w=16.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=3.417p ad=2.278p ps=22.14u pd=14.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {quarter-load diode 16.75/0.5, half the quarter loads,
five fingers of 3.35 um as in the vcmb replica} 730 -264 0 0 0.15 0.15 {}
N 720 -390 720 -360 {lab=}
N 720 -360 720 -330 {lab=}
N 720 -360 680 -360 {lab=}
N 680 -360 680 -300 {lab=}
C {lab_pin.sym} 720 -360 0 1 {name=l69 lab=vq}
C {lab_pin.sym} 720 -270 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l71 lab=vss}
C {lab_wire.sym} 80 -460 0 0 {name=lw1 sig_type=std_logic lab=bp}
C {lab_wire.sym} 80 -340 0 0 {name=lw2 sig_type=std_logic lab=ap}
C {lab_wire.sym} 80 -100 0 0 {name=lw3 sig_type=std_logic lab=bn}
C {lab_wire.sym} 80 20 0 0 {name=lw4 sig_type=std_logic lab=an}
