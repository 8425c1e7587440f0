* Stand-in output stage

.subckt standin_output diff vdda vss outp outn
Bp drivep vss V = v(vdda)/2 + v(diff)/2
Bn driven vss V = v(vdda)/2 - v(diff)/2
Rp drivep outp 1k
Rn driven outn 1k
.ends
