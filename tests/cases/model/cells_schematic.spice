* Model test: round capacitors in the cells' own layout, cmfb as a subcircuit
.subckt network inp inn plp pln sump sumn outp outn vicm p1 p1b p1e p1eb p2 p2b vdda vss
XCSP1 sump plp cap_cmim w=10e-6 l=10e-6 m=1
XCSP2 plp sump cap_cmim w=10u l=10u m=1
XCFP1 sump outp cap_cmim w=10e-6 l=10e-6 m=1
XCWSUMP sump vss cparasitic C=20f
XCSN1 sumn pln cap_cmim w=10e-6 l=10e-6 m=2
XCFN1 sumn outn cap_cmim w=10e-6
+ l=10e-6 m=1
XMN3P sump p1e vicm vss sg13_lv_nmos w=24u l=0.5u ng=3 m=1
.ends
.subckt trim sum x own opp vicm p1 p1b trim4 trim3 trim2 trim1 trim0 vdda vddd vss
XCBRIDGE sum x cap_cmim w=2e-6 l=2e-6 m=1
XCWX x vss cparasitic C=4f
XC4_1 x plate4 cap_cmim w=1e-6 l=1e-6 m=8
XC4_2 x plate4 cap_cmim w=1e-6 l=1e-6 m=8
XC3_1 x plate3 cap_cmim w=1e-6 l=1e-6 m=8
XC2_1 x plate2 cap_cmim w=1e-6 l=1e-6 m=4
XC1_1 x plate1 cap_cmim w=1e-6 l=1e-6 m=1
XC1_2 plate1 x cap_cmim w=1e-6 l=1e-6 m=1
XC0_1 x plate0 cap_cmim w=1e-6 l=1e-6 m=1
.ends
.subckt ota inp inn outp outn sensep sensen p1 p1b p2 p2b vocm vcmb vctl vbp vbpc vbnc vbn vdda vss
XCCP o1p zp cap_cmim w=20e-6 l=20e-6 m=1
Xcmfb sensep sensen vctl vq vocm vcmb vbp p1 p1b p2 p2b vdda vss cmfb
.ends
.subckt cmfb outp outn vctl vq vocm vcmb vbp p1 p1b p2 p2b vdda vss
XCREFP bp ap cap_cmim w=6e-6 l=6e-6 m=1
XCSENSEP vctl outp cap_cmim w=5e-6 l=5e-6 m=1
XCREFN bn an cap_cmim w=6e-6 l=6e-6 m=1
XCSENSEN vctl outn cap_cmim w=5e-6 l=5e-6 m=1
.ends
