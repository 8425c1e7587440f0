Model test: summing-node capacitors of an OTA bench in round values

Xota sump sumn otap otan outp outn p1 p1b p2 p2b vocm vcmb vctl iref vbpc vbnc vbn vdda 0 ota
XCsp sump plp cap_cmim w=10e-6 l=10e-6 m=2
XCsn sumn pln cap_cmim w=10e-6 l=10e-6 m=2
XCfp sump outp cap_cmim w=10e-6 l=10e-6 m=1
XCfn sumn outn cap_cmim w=10e-6 l=10e-6 m=1
XCloadp outp 0 cap_cmim w=10e-6 l=10e-6 m=1
XCwsump sump 0 cparasitic C=20f
XCwoutp outp 0 cparasitic C=150f
Ltiesump tiesump sump 1Meg
.end
