v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -760 -620 0 0 0.4 0.4 {}
T {Junction areas: 0.34 um contacted diffusion, shared between fingers.} -760 -580 0 0 0.2 0.2 {}
C {iopin.sym} -740 -520 0 0 {name=p1 lab=outp}
C {iopin.sym} -740 -490 0 0 {name=p2 lab=outn}
C {iopin.sym} -740 -460 0 0 {name=p3 lab=vctl}
C {iopin.sym} -740 -430 0 0 {name=p4 lab=vq}
C {iopin.sym} -740 -400 0 0 {name=p5 lab=vocm}
C {iopin.sym} -740 -370 0 0 {name=p6 lab=vcmb}
C {iopin.sym} -740 -340 0 0 {name=p7 lab=vbp}
C {iopin.sym} -740 -310 0 0 {name=p8 lab=p1}
C {iopin.sym} -740 -280 0 0 {name=p9 lab=p1b}
C {iopin.sym} -740 -250 0 0 {name=p10 lab=p2}
C {iopin.sym} -740 -220 0 0 {name=p11 lab=p2b}
C {iopin.sym} -740 -190 0 0 {name=p12 lab=vdda}
C {iopin.sym} -740 -160 0 0 {name=p13 lab=vss}

T {Sense, 200 fF each} -400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -480 0 0 {name=CSENSEP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -510 0 0 {name=l1 lab=vctl}
C {lab_pin.sym} -400 -450 0 0 {name=l2 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -300 -480 0 0 {name=CSENSEN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -510 0 0 {name=l3 lab=vctl}
C {lab_pin.sym} -300 -450 0 0 {name=l4 lab=outn}
T {Lower plates on the outputs, which drive them} -440 -420 0 0 0.2 0.2 {}

T {Refresh, 240 fF each} -120 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -120 -480 0 0 {name=CREFP model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -510 0 0 {name=l5 lab=bp}
C {lab_pin.sym} -120 -450 0 0 {name=l6 lab=ap}
C {sg13g2_pr/cap_cmim.sym} -20 -480 0 0 {name=CREFN model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -510 0 0 {name=l7 lab=bn}
C {lab_pin.sym} -20 -450 0 0 {name=l8 lab=an}
T {With the 1.35 pF to ground the control node
still loses a fifth of its error each cycle, so a
rail start is under 0.4 mV after the 32 cycles
to ready} -160 -420 0 0 0.2 0.2 {}

T {Refresh ends to vocm and vcmb in phase 1} -400 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -260 0 0 {name=MNAP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -290 0 1 {name=l9 lab=ap}
C {lab_pin.sym} -420 -260 0 0 {name=l10 lab=p1}
C {lab_pin.sym} -380 -230 0 1 {name=l11 lab=vocm}
C {lab_pin.sym} -380 -260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -260 0 0 {name=MPAP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -240 -290 0 1 {name=l13 lab=vocm}
C {lab_pin.sym} -280 -260 0 0 {name=l14 lab=p1b}
C {lab_pin.sym} -240 -230 0 1 {name=l15 lab=ap}
C {lab_pin.sym} -240 -260 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -260 0 0 {name=MNBP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -290 0 1 {name=l17 lab=bp}
C {lab_pin.sym} -140 -260 0 0 {name=l18 lab=p1}
C {lab_pin.sym} -100 -230 0 1 {name=l19 lab=vcmb}
C {lab_pin.sym} -100 -260 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -260 0 0 {name=MPBP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 -290 0 1 {name=l21 lab=vcmb}
C {lab_pin.sym} 0 -260 0 0 {name=l22 lab=p1b}
C {lab_pin.sym} 40 -230 0 1 {name=l23 lab=bp}
C {lab_pin.sym} 40 -260 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -260 0 0 {name=MNAN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -290 0 1 {name=l25 lab=an}
C {lab_pin.sym} 140 -260 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 180 -230 0 1 {name=l27 lab=vocm}
C {lab_pin.sym} 180 -260 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -260 0 0 {name=MPAN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -290 0 1 {name=l29 lab=vocm}
C {lab_pin.sym} 280 -260 0 0 {name=l30 lab=p1b}
C {lab_pin.sym} 320 -230 0 1 {name=l31 lab=an}
C {lab_pin.sym} 320 -260 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -260 0 0 {name=MNBN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -290 0 1 {name=l33 lab=bn}
C {lab_pin.sym} 420 -260 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 460 -230 0 1 {name=l35 lab=vcmb}
C {lab_pin.sym} 460 -260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -260 0 0 {name=MPBN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -290 0 1 {name=l37 lab=vcmb}
C {lab_pin.sym} 560 -260 0 0 {name=l38 lab=p1b}
C {lab_pin.sym} 600 -230 0 1 {name=l39 lab=bn}
C {lab_pin.sym} 600 -260 0 1 {name=l40 lab=vdda}
T {Minimum TGs at L 0.5 um: a 50 fF refresh settles in
well under a nanosecond even at tens of kOhm} -400 -200 0 0 0.2 0.2 {}

T {Refresh across the sense capacitors in phase 2} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -40 0 0 {name=MNAP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -70 0 1 {name=l41 lab=ap}
C {lab_pin.sym} -420 -40 0 0 {name=l42 lab=p2}
C {lab_pin.sym} -380 -10 0 1 {name=l43 lab=outp}
C {lab_pin.sym} -380 -40 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -40 0 0 {name=MPAP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -240 -70 0 1 {name=l45 lab=outp}
C {lab_pin.sym} -280 -40 0 0 {name=l46 lab=p2b}
C {lab_pin.sym} -240 -10 0 1 {name=l47 lab=ap}
C {lab_pin.sym} -240 -40 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -40 0 0 {name=MNBP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -70 0 1 {name=l49 lab=bp}
C {lab_pin.sym} -140 -40 0 0 {name=l50 lab=p2}
C {lab_pin.sym} -100 -10 0 1 {name=l51 lab=vctl}
C {lab_pin.sym} -100 -40 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -40 0 0 {name=MPBP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 -70 0 1 {name=l53 lab=vctl}
C {lab_pin.sym} 0 -40 0 0 {name=l54 lab=p2b}
C {lab_pin.sym} 40 -10 0 1 {name=l55 lab=bp}
C {lab_pin.sym} 40 -40 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 0 {name=MNAN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -70 0 1 {name=l57 lab=an}
C {lab_pin.sym} 140 -40 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 180 -10 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 180 -40 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=MPAN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -70 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 280 -40 0 0 {name=l62 lab=p2b}
C {lab_pin.sym} 320 -10 0 1 {name=l63 lab=an}
C {lab_pin.sym} 320 -40 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=MNBN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -70 0 1 {name=l65 lab=bn}
C {lab_pin.sym} 420 -40 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 460 -10 0 1 {name=l67 lab=vctl}
C {lab_pin.sym} 460 -40 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -40 0 0 {name=MPBN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -70 0 1 {name=l69 lab=vctl}
C {lab_pin.sym} 560 -40 0 0 {name=l70 lab=p2b}
C {lab_pin.sym} 600 -10 0 1 {name=l71 lab=bn}
C {lab_pin.sym} 600 -40 0 1 {name=l72 lab=vdda}

T {Control through one inversion} -400 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 160 0 0 {name=MPQ l=1u w=152u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X as=27.2p ad=27.2p ps=166.8u pd=166.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 130 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -420 160 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} -380 190 0 1 {name=l75 lab=vq}
C {lab_pin.sym} -380 160 0 1 {name=l76 lab=vdda}
T {95 uA, 35 for the diode and 60 for the control device} -440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=MNDIODE l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=2.72p ps=33.4u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 130 0 1 {name=l77 lab=vq}
C {lab_pin.sym} -220 160 0 0 {name=l78 lab=vq}
C {lab_pin.sym} -180 190 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -180 160 0 1 {name=l80 lab=vss}
T {35 uA at balance, a 1:1.5 mirror onto the 24 um
quarter loads, both at L of 0.5 um. The low mirror
ratio and the diode's gm keep the pole at vq well
above the common-mode crossover.} -240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNCTL l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=6.12p ad=4.08p ps=38u pd=25.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l81 lab=vq}
C {lab_pin.sym} -20 160 0 0 {name=l82 lab=vctl}
C {lab_pin.sym} 20 190 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l84 lab=vss}
T {60 uA at vcmb, near weak inversion. Its gm sets
how far the output common mode sits from vocm for a
given current error of the loads, a few mV here.
A rising output common mode steals current from
MNDIODE.} -40 220 0 0 0.2 0.2 {}

T {Loop gain divider} 400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -480 0 0 {name=CGROUND model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -510 0 0 {name=l85 lab=vctl}
C {lab_pin.sym} 400 -450 0 0 {name=l86 lab=vss}
T {1.35 pF divides the sensed common mode by about
four, which holds the common-mode loop gain where it
was before the control device was made stronger.
It does not move the settled level, which only C_R
sets.} 360 -420 0 0 0.2 0.2 {}
