* Model test: round capacitors in the cells' own layout, the cmfb flat in an extracted OTA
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
X28 vctl sensep cap_cmim l=5u w=5u
X183 o1p zp cap_cmim l=20u w=20u
X266 xcm_bn xcm_an cap_cmim l=6u w=6u
X620 xcm_bp xcm_ap cap_cmim l=6u w=6u
X680 vctl sensen cap_cmim l=5u w=5u
.ends
