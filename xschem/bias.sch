v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and reference voltages} -760 -620 0 0 0.4 0.4 {}
T {Junction areas: 0.34 um contacted diffusion, shared between fingers.
The iref pin is the gate line vbp of every PMOS current source.} -760 -580 0 0 0.2 0.2 {}
C {iopin.sym} -740 -520 0 0 {name=p1 lab=iref}
C {iopin.sym} -740 -490 0 0 {name=p2 lab=vbpc}
C {iopin.sym} -740 -460 0 0 {name=p3 lab=vbnc}
C {iopin.sym} -740 -430 0 0 {name=p4 lab=vbn}
C {iopin.sym} -740 -400 0 0 {name=p5 lab=vicm}
C {iopin.sym} -740 -370 0 0 {name=p6 lab=vocm}
C {iopin.sym} -740 -340 0 0 {name=p7 lab=vcmb}
C {iopin.sym} -740 -310 0 0 {name=p8 lab=vdda}
C {iopin.sym} -740 -280 0 0 {name=p9 lab=vss}

T {Reference diode} -400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -480 0 0 {name=MREF l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=2.72p ps=33.4u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -510 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -420 -480 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -380 -450 0 1 {name=l3 lab=iref}
C {lab_pin.sym} -380 -480 0 1 {name=l4 lab=vdda}
T {The unit of every PMOS mirror.
L of 1 um for matching.} -440 -420 0 0 0.2 0.2 {}

T {Wide-swing vbn} -160 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -480 0 0 {name=MPVBN l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=2.72p ps=33.4u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 -510 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -180 -480 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -140 -450 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} -140 -480 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -360 0 0 {name=MNCAS l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.36p ps=17.4u pd=8.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 -390 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} -180 -360 0 0 {name=l10 lab=vbnc}
C {lab_pin.sym} -140 -330 0 1 {name=l11 lab=nref}
C {lab_pin.sym} -140 -360 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -260 0 0 {name=MNREF l=1u w=4.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.66p ad=1.66p ps=10.4u pd=10.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 -290 0 1 {name=l13 lab=nref}
C {lab_pin.sym} -180 -260 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -140 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -140 -260 0 1 {name=l16 lab=vss}
T {Replica of the 72 um load and its cascode, so
the loads copy 10 uA at their own Vds. Width set
by simulation for 157 uA in each main load.} -200 -200 0 0 0.2 0.2 {}

T {Cascode gate vbnc} 120 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -480 0 0 {name=MPVBNC l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=2.72p ps=33.4u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -510 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 100 -480 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 140 -450 0 1 {name=l19 lab=vbnc}
C {lab_pin.sym} 140 -480 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -360 0 0 {name=MNVBNC l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -390 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} 100 -360 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 140 -330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 140 -360 0 1 {name=l24 lab=vss}
T {A narrow diode puts vbnc one Vgs plus
about 0.1 V above ground, splitting the load
stack margin between the cascode and the load} 80 -300 0 0 0.2 0.2 {}

T {Control bias vcmb} 400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=MPVCMB l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=2.72p ps=33.4u pd=16.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -510 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 380 -480 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 420 -450 0 1 {name=l27 lab=vcmb}
C {lab_pin.sym} 420 -480 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=MNVCMB l=1u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.43p ad=1.43p ps=9.08u pd=9.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -390 0 1 {name=l29 lab=vcmb}
C {lab_pin.sym} 380 -360 0 0 {name=l30 lab=vcmb}
C {lab_pin.sym} 420 -330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 -360 0 1 {name=l32 lab=vss}
T {About a sixth of the cmfb control device.
4.2 um rather than 4 um centres the output
common mode on vocm over the corners.} 360 -300 0 0 0.2 0.2 {}

T {Input common mode vicm and cascode gate vbpc} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 -40 0 0 {name=RTAIL w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -70 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -400 -10 0 0 {name=l34 lab=ra}
T {Drops the tail's Vsd, about 0.2 V} -440 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -40 0 0 {name=MREP l=0.2u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.63p ad=1.63p ps=10.3u pd=10.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -70 0 1 {name=l35 lab=ra}
C {lab_pin.sym} -220 -40 0 0 {name=l36 lab=vicm}
C {lab_pin.sym} -180 -10 0 1 {name=l37 lab=vicm}
C {lab_pin.sym} -180 -40 0 1 {name=l38 lab=ra}
T {Input device at its current density,
so vicm tracks the pair's Vsg} -240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=RCAS w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 0 0 {name=l39 lab=vicm}
C {lab_pin.sym} 0 -10 0 0 {name=l40 lab=vbpc}
C {sg13g2_pr/rppd.sym} 120 -40 0 0 {name=RBOT w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -70 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 120 -10 0 0 {name=l42 lab=vss}
T {A resistor string sets the branch current (6 to 15 uA
over the corners), so vbpc can sit near ground at ss
and 1.08 V, where no current sink would fit under it} -40 20 0 0 0.2 0.2 {}

T {Output common mode vocm} 400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -40 0 0 {name=RTOP w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -70 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 400 -10 0 0 {name=l44 lab=vocm}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=RBOTTOM w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 30 0 0 {name=l45 lab=vocm}
C {lab_pin.sym} 400 90 0 0 {name=l46 lab=vss}
T {vdda/2 at 24 kOhm each, 25 uA} 440 -40 0 0 0.2 0.2 {}

T {Decoupling} 400 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 220 0 0 {name=CDVOCM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l47 lab=vocm}
C {lab_pin.sym} 400 250 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 220 0 0 {name=CDVICM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l49 lab=vicm}
C {lab_pin.sym} 500 250 0 0 {name=l50 lab=vss}
T {About 2 pF each, against the kick of the
refresh and summing-node switches} 380 270 0 0 0.2 0.2 {}
