v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and references} -900 -1000 0 0 0.4 0.4 {}
T {vicm and vbpc follow the saturation voltages of the tail and input pair through matched level shifts.} -900 -960 0 0 0.2 0.2 {}
C {iopin.sym} -1100 -880 0 0 {name=p1 lab=iref}
C {iopin.sym} -1100 -850 0 0 {name=p2 lab=vbpc}
C {iopin.sym} -1100 -820 0 0 {name=p3 lab=vbnc}
C {iopin.sym} -1100 -790 0 0 {name=p4 lab=vbn}
C {iopin.sym} -1100 -760 0 0 {name=p5 lab=vicm}
C {iopin.sym} -1100 -730 0 0 {name=p6 lab=vocm}
C {iopin.sym} -1100 -700 0 0 {name=p7 lab=vcmb}
C {iopin.sym} -1100 -670 0 0 {name=p8 lab=vdda}
C {iopin.sym} -1100 -640 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -400 0 0 {name=MREF l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=5.44p ps=65.36u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {iref diode, vbp of the OTA} -590 -364 0 0 0.15 0.15 {}
C {lab_pin.sym} -600 -430 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} -600 -400 0 1 {name=l11 lab=vdda}
N -600 -370 -600 -350 {lab=}
N -600 -350 -640 -350 {lab=}
N -640 -350 -640 -400 {lab=}
C {lab_pin.sym} -600 -350 0 1 {name=l12 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -500 0 0 {name=MPVBN l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=5.44p ps=65.36u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail unit at the tail's own Vsd} -390 -464 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 -530 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} -400 -500 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} -440 -500 0 0 {name=l15 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -400 0 0 {name=MPVBNI l=0.35u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input replica at vicm} -390 -364 0 0 0.15 0.15 {}
N -400 -470 -400 -430 {lab=}
N -400 -430 -400 -400 {lab=}
C {lab_pin.sym} -440 -400 0 0 {name=l16 lab=vicm}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -280 0 0 {name=MNCAS l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.4p ps=41.36u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 -370 -400 -330 {lab=}
N -400 -330 -400 -310 {lab=}
C {lab_pin.sym} -400 -330 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} -440 -280 0 0 {name=l18 lab=vbnc}
C {lab_pin.sym} -400 -280 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -180 0 0 {name=MNREF l=4u w=53.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=13.668p ad=9.112p ps=82.44u pd=54.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {load reference 53.6/4, a fifteenth of a load} -390 -144 0 0 0.15 0.15 {}
N -400 -250 -400 -210 {lab=}
C {lab_pin.sym} -440 -180 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} -400 -180 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -400 -150 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -500 0 0 {name=MPVBNC l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=5.44p ps=65.36u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -200 -530 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} -200 -500 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} -240 -500 0 0 {name=l25 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -300 0 0 {name=MNVBNC l=2u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.156p ad=0.578p ps=8.16u pd=4.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {narrow diode: loads at vdss + 30 mV} -190 -264 0 0 0.15 0.15 {}
N -200 -470 -200 -350 {lab=}
N -200 -350 -200 -330 {lab=}
N -200 -350 -240 -350 {lab=}
N -240 -350 -240 -300 {lab=}
C {lab_pin.sym} -200 -350 0 1 {name=l26 lab=vbnc}
C {lab_pin.sym} -200 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -200 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MPS l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=16.32p ad=10.88p ps=98.04u pd=65.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -570 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 20 -540 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} -20 -540 0 0 {name=l31 lab=iref}
N 20 -510 20 -460 {lab=}
N 20 -460 140 -460 {lab=}
N 140 -460 280 -460 {lab=}
N 280 -460 440 -460 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -400 0 0 {name=MPF l=1u w=192u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=38.08p ad=32.64p ps=228.8u pd=196.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {follower at low density: vbp + Vth} 150 -364 0 0 0.15 0.15 {}
N 140 -460 140 -430 {lab=}
N 140 -430 140 -400 {lab=}
C {lab_pin.sym} 100 -400 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 140 -370 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -400 0 0 {name=MPR l=0.35u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input replica, denser than the pair:
sets the tail margin} 290 -364 0 0 0.15 0.15 {}
N 280 -460 280 -430 {lab=}
N 280 -430 280 -400 {lab=}
N 280 -370 280 -350 {lab=}
N 280 -350 280 -310 {lab=}
N 280 -350 240 -350 {lab=}
N 240 -350 240 -400 {lab=}
C {lab_pin.sym} 280 -350 0 1 {name=l34 lab=vicm}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -280 0 0 {name=MNR l=4u w=26.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=9.112p ad=4.556p ps=54.96u pd=27.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 240 -280 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 280 -250 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 280 -280 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=MPD l=0.5u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.221p ad=0.221p ps=1.98u pd=1.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode replica, denser:
input pair at vdss + margin} 450 -364 0 0 0.15 0.15 {}
N 440 -460 440 -430 {lab=}
N 440 -430 440 -400 {lab=}
N 440 -370 440 -350 {lab=}
N 440 -350 440 -310 {lab=}
N 440 -350 400 -350 {lab=}
N 400 -350 400 -400 {lab=}
C {lab_pin.sym} 440 -350 0 1 {name=l38 lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -280 0 0 {name=MND l=4u w=26.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=9.112p ad=4.556p ps=54.96u pd=27.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -280 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 440 -250 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 440 -280 0 1 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 -300 0 0 {name=CDVICM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l42 lab=vicm}
C {lab_pin.sym} 620 -270 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CDVBPC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l44 lab=vbpc}
C {lab_pin.sym} 700 -270 0 1 {name=l45 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CDVOCM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l46 lab=vocm}
C {lab_pin.sym} 900 -270 0 1 {name=l47 lab=vss}
T {vicm and vbpc decoupled: S3 kicks vicm at every p1e edge} 600 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -420 0 0 {name=RTOP w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -450 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/rppd.sym} 800 -330 0 0 {name=RBOTTOM w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -300 0 1 {name=l49 lab=vss}
N 800 -390 800 -375 {lab=}
N 800 -375 800 -360 {lab=}
C {lab_pin.sym} 800 -375 0 1 {name=l50 lab=vocm}
C {cmrep.sym} 300 100 0 0 {name=Xrep}
C {lab_pin.sym} 220 10 0 0 {name=l51 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l52 lab=vicm}
C {lab_pin.sym} 220 50 0 0 {name=l53 lab=vbpc}
C {lab_pin.sym} 220 70 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 220 90 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 220 110 0 0 {name=l56 lab=vocm}
C {lab_pin.sym} 220 130 0 0 {name=l57 lab=vcmb}
C {lab_pin.sym} 220 150 0 0 {name=l58 lab=vcmb}
C {lab_pin.sym} 220 170 0 0 {name=l59 lab=vdda}
C {lab_pin.sym} 220 190 0 0 {name=l60 lab=vss}
