v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica of one OTA half for vcmb} -900 -1000 0 0 0.4 0.4 {}
T {A tenth of one half. The amplifier drives the control gate until the replica output sits at vocm.} -900 -960 0 0 0.2 0.2 {}
T {The Miller capacitor makes the replica the loop's dominant pole. CD sets the pole at vcmb in both phases, and the nulling resistor puts its zero near it.} -900 -930 0 0 0.2 0.2 {}
C {iopin.sym} -1100 -880 0 0 {name=p1 lab=vbp}
C {iopin.sym} -1100 -850 0 0 {name=p2 lab=vicm}
C {iopin.sym} -1100 -820 0 0 {name=p3 lab=vbpc}
C {iopin.sym} -1100 -790 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -1100 -760 0 0 {name=p5 lab=vbn}
C {iopin.sym} -1100 -730 0 0 {name=p6 lab=vocm}
C {iopin.sym} -1100 -700 0 0 {name=p7 lab=vcmb}
C {iopin.sym} -1100 -670 0 0 {name=p8 lab=vctl}
C {iopin.sym} -1100 -640 0 0 {name=p9 lab=vdda}
C {iopin.sym} -1100 -610 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -760 0 0 {name=MT l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=16.32p ad=10.88p ps=98.04u pd=65.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail, a twentieth of the OTA tail} -190 -724 0 0 0.15 0.15 {}
C {lab_pin.sym} -200 -790 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} -200 -760 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} -240 -760 0 0 {name=l13 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -640 0 0 {name=M1 l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.4p ps=41.36u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input device at vicm} -190 -604 0 0 0.15 0.15 {}
N -200 -730 -200 -670 {lab=}
N -200 -670 -200 -640 {lab=}
C {lab_pin.sym} -240 -640 0 0 {name=l14 lab=vicm}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -540 0 0 {name=M3 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.2p ad=6.8p ps=62.04u pd=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -200 -610 -200 -570 {lab=}
N -200 -570 -200 -540 {lab=}
C {lab_pin.sym} -240 -540 0 0 {name=l15 lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -420 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.2p ad=6.8p ps=62.04u pd=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -200 -510 -200 -480 {lab=}
N -200 -480 -200 -450 {lab=}
C {lab_pin.sym} -240 -420 0 0 {name=l16 lab=vbnc}
C {lab_pin.sym} -200 -420 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -320 0 0 {name=M7 l=4u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=17p ad=13.6p ps=103.4u pd=82.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {loads at a tenth of one OTA half; quarter load, diode and
control device at the OTA densities with whole 3.35 um fingers} -190 -284 0 0 0.15 0.15 {}
N -200 -390 -200 -370 {lab=}
N -200 -370 -200 -350 {lab=}
C {lab_pin.sym} -240 -320 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -200 -320 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -200 -290 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -320 0 1 {name=M7Q l=0.5u w=3.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.139p ad=1.139p ps=7.38u pd=7.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -140 -350 -140 -370 {lab=}
N -140 -370 -200 -370 {lab=}
C {lab_pin.sym} -140 -290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -140 -320 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -440 0 0 {name=MPCTL l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.02p ps=13.36u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -470 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 0 -440 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} -40 -440 0 0 {name=l25 lab=vctl}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -320 0 1 {name=MNDIODE l=0.5u w=3.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.139p ad=1.139p ps=7.38u pd=7.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 0 -410 0 -380 {lab=}
N 0 -380 0 -320 {lab=}
N 0 -380 -40 -380 {lab=}
N -40 -380 -40 -350 {lab=}
N -100 -320 -100 -250 {lab=}
N -100 -250 0 -250 {lab=}
N 0 -250 0 -320 {lab=}
C {lab_pin.sym} -40 -290 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -40 -320 0 0 {name=l27 lab=vss}
C {lab_wire.sym} 0 -380 0 0 {name=l28 lab=vq}
N -200 -480 -360 -480 {lab=}
N -360 -480 -440 -480 {lab=}
N -440 -480 -560 -480 {lab=}
C {lab_wire.sym} -200 -480 0 0 {name=l29 lab=o1}
C {sg13g2_pr/cap_cmim.sym} -360 -420 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
N -360 -480 -360 -450 {lab=}
N -360 -390 -360 -380 {lab=}
N -360 -380 -520 -380 {lab=}
C {sg13g2_pr/rppd.sym} -520 -410 0 0 {name=RZ w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Miller 3.75 pF with about 42 kOhm nulling: its zero cancels
the pole of the mirror-loaded amplifier on CD} -500 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -320 0 1 {name=M9 l=1.2u w=7.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.584p ad=2.584p ps=15.88u pd=15.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -560 -480 -560 -320 {lab=}
C {lab_pin.sym} -600 -290 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -600 -320 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -560 0 1 {name=M11 l=1u w=160u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=32.64p ad=27.2p ps=196.1u pd=163.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -600 -590 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} -600 -560 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -560 -560 0 1 {name=l34 lab=vbp}
N -600 -530 -600 -440 {lab=}
N -600 -440 -600 -350 {lab=}
N -600 -440 -520 -440 {lab=}
N -600 -440 -680 -440 {lab=}
N -680 -440 -680 0 {lab=}
C {lab_wire.sym} -600 -440 0 0 {name=l35 lab=out}
N -680 0 560 0 {lab=}
N 560 0 560 -160 {lab=}
N 560 -160 540 -160 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -160 0 0 {name=MAA l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {amplifier 8/1 with a mirror load: its gain keeps
the replica output within 2 mV of vocm} 310 -124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -160 0 1 {name=MAB l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -160 0 0 {name=l36 lab=vocm}
C {lab_pin.sym} 300 -160 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 500 -160 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -40 0 0 {name=MAT l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.4p ps=41.36u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 300 -130 300 -100 {lab=}
N 300 -100 400 -100 {lab=}
N 400 -100 500 -100 {lab=}
N 500 -130 500 -100 {lab=}
N 400 -100 400 -70 {lab=}
C {lab_pin.sym} 360 -40 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 400 -10 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 400 -40 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -280 0 0 {name=MAD l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror 6/1 from the diode on the replica side} 310 -244 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -280 0 1 {name=MAE l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -310 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 300 -280 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 500 -310 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 500 -280 0 0 {name=l45 lab=vdda}
N 300 -250 300 -220 {lab=}
N 300 -220 300 -190 {lab=}
N 500 -250 500 -220 {lab=}
N 500 -220 500 -190 {lab=}
N 500 -220 540 -220 {lab=}
N 540 -220 540 -280 {lab=}
C {lab_pin.sym} 300 -220 0 1 {name=l46 lab=vcmb}
N 260 -280 260 -340 {lab=}
N 260 -340 540 -340 {lab=}
N 540 -340 540 -280 {lab=}
N 300 -220 160 -220 {lab=vcmb}
C {sg13g2_pr/cap_cmim.sym} 160 -190 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -160 0 0 {name=l47 lab=vss}
T {1.95 pF, four times both refresh
capacitors, so their switching moves
the pole at vcmb by a quarter at most} 140 -205 0 1 0.15 0.15 {}
