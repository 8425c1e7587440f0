* Stand-in cells

* The gain falls 0.0012 per code from 2.0165 at code 0 and rises 1e-5 per kelvin above 27 C.
* Code 14 is then nearest to 2 at 27 C, and the output offset is 3 mV.
.subckt standin_stage vdda vddd vss inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref vctl vcmb vocm drift
Bcode code vss V = 16*u(v(trim4)-v(vddd)/2) + 8*u(v(trim3)-v(vddd)/2) + 4*u(v(trim2)-v(vddd)/2)
+ + 2*u(v(trim1)-v(vddd)/2) + u(v(trim0)-v(vddd)/2)
Bdiff diff vss V = (2.0165 - 0.0012*v(code) + 1e-5*(temper-27)) * (v(inp)-v(inn)) + 0.003

* Output common mode at vdda/2 plus the drift that the top gives
Bp drivep vss V = v(vdda)/2 + v(drift) + v(diff)/2
Bn driven vss V = v(vdda)/2 + v(drift) - v(diff)/2
Rp drivep outp 1k
Rn driven outn 1k
Riref iref vss 10k

* Nodes named by the bench's start-up tie of the cmfb charge
Rcontrol vctl vss 1meg
Rcmbias vcmb vss 1meg
Rcmout vocm vss 1meg
.ends

* Clock generator that only loads its inputs
.subckt clkgen clk run p1 p1b p1e p1eb p2 p2b vddd vss
Rclk clk vss 1meg
Rrun run vss 1meg
.ends
