shelgain noise bench

* Noise estimate from .noise in each frozen phase, since ngspice has no
* periodic noise analysis. Phase 1 is referred to the phase-2 output through
* the charge that the summing node holds when p1e falls, phase 2 is taken at
* the output. Both are integrated from 1 kHz.

.include $ROOT/spice/shelgain.spice

.param kfb=0.29
.param heldcs=2p
.param heldcf=1p
.param heldcp=0.4p

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Phase lines, set per run
Vp1 p1 0 {vddd}
Vp1b p1b 0 0
Vp1e p1e 0 {vddd}
Vp1eb p1eb 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vddd}

* Mid-scale code
Vtrim4 trim4 0 {vddd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* Input at its common mode through 200 Ohm per side
Vcm cm 0 {vdd/2} AC 1
Rsourcep cm inp 200
Rsourcen cm inn 200

Xcore vdda vddd 0 inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref
+ p1 p1b p1e p1eb p2 p2b sump sumn plp pln xp xn vctl vicm vocm vcmb shelgain_core
Cloadp outp 0 1p
Cloadn outn 0 1p

* Ties to the levels that the stored charge sets. A 1 MH inductor is a short at
* DC and over 6 GOhm from 1 kHz up, and it makes no noise. The series resistors
* open the ties of the summing nodes, plates and X in phase 1, where their
* switches give them a DC path.
* The summing nodes follow the differential output only, so the DC solution
* cannot settle where the outputs lift the summing nodes into the tail.
Bsump tiesump 0 V = v(vicm) + kfb*(v(outp) - v(outn))/2
Bsumn tiesumn 0 V = v(vicm) - kfb*(v(outp) - v(outn))/2
Ltiesump tiesump opensump 1Meg
Ltiesumn tiesumn opensumn 1Meg
Ltieplp cm openplp 1Meg
Ltiepln cm openpln 1Meg
Ltiexp vicm openxp 1Meg
Ltiexn vicm openxn 1Meg
Ropensump opensump sump 1e15 noisy=0
Ropensumn opensumn sumn 1e15 noisy=0
Ropenplp openplp plp 1e15 noisy=0
Ropenpln openpln pln 1e15 noisy=0
Ropenxp openxp xp 1e15 noisy=0
Ropenxn openxn xn 1e15 noisy=0
Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(vcmb) - v(vocm)
Ltiectl tiectl vctl 1Meg

* Charge on the summing nodes over C_F, the output that phase 1 leaves behind
Bheld held 0 V = ((heldcs + heldcf + heldcp)*v(sump, sumn) - heldcs*v(plp, pln) - heldcf*v(outp, outn))/heldcf

* Poly resistor alone, to show that its model makes thermal noise
Xrcheck rcheck 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Ircheck 0 rcheck DC 1u AC 1
Rreference reference 0 10k
Ireference 0 reference DC 0 AC 1

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd*0.4} v(sumn)={vdd*0.4} v(vctl)={vdd*0.35} v(vicm)={vdd*0.4}

.control

* Check the poly resistor against a plain resistor of the same value
op
let rvalue = v(rcheck)/1e-6
set rvalue = "$&rvalue"
alter rreference = $rvalue
noise v(rcheck) Ircheck lin 3 1k 3k
let rnoise = onoise_total^2
set rnoise = "$&rnoise"
noise v(reference) Ireference lin 3 1k 3k
let rratio = $rnoise/onoise_total^2
echo poly resistor of $rvalue Ohm makes $&rratio of its 4kTR
if rratio < 0.9 or rratio > 1.1
  echo poly resistor noise is not 4kTR, no figure printed
  quit 1
end

* Sampling phase
op
let vdddlevel = v(vddd)
set vdddlevel = "$&vdddlevel"
let outerror = max(abs(v(outp) - v(vocm)), abs(v(outn) - v(vocm)))
let sumerror = max(abs(v(sump) - v(vicm)), abs(v(sumn) - v(vicm)))
let outerrormv = 1e3*outerror
let sumerrormv = 1e3*sumerror
echo phase 1 operating point: outputs $&outerrormv mV from vocm, summing nodes $&sumerrormv mV from vicm
if outerror > 5e-3 or sumerror > 5e-3
  echo operating point off by more than 5 mV, no figure printed
  quit 1
end
noise v(held) Vcm dec 20 1k 10G
let phase1 = onoise_total^2
set phase1 = "$&phase1"

* Amplifying phase
alter vp1 dc = 0
alter vp1b dc = $vdddlevel
alter vp1e dc = 0
alter vp1eb dc = $vdddlevel
alter vp2 dc = $vdddlevel
alter vp2b dc = 0
alter ropensump = 1
alter ropensumn = 1
alter ropenplp = 1
alter ropenpln = 1
alter ropenxp = 1
alter ropenxn = 1
op
let outerror = max(abs(v(outp) - v(vocm)), abs(v(outn) - v(vocm)))
let sumerror = max(abs(v(sump) - v(vicm)), abs(v(sumn) - v(vicm)))
let outerrormv = 1e3*outerror
let sumerrormv = 1e3*sumerror
echo phase 2 operating point: outputs $&outerrormv mV from vocm, summing nodes $&sumerrormv mV from vicm
if outerror > 5e-3 or sumerror > 5e-3
  echo operating point off by more than 5 mV, no figure printed
  quit 1
end
noise v(outp, outn) Vcm dec 20 1k 10G
let phase2 = onoise_total^2

* Dynamic range for a 1 Vppd sine, 0.125 V2
let phase1 = $phase1
let total = phase1 + phase2
let phase1share = 100*phase1/total
let phase2share = 100*phase2/total
let dr = 10*log10(0.125/total)
let phase1e8 = phase1*1e8
let phase2e8 = phase2*1e8
echo phase 1 noise $&phase1e8 e-8 V2, phase 2 noise $&phase2e8 e-8 V2
echo phase1_share_pct = $&phase1share
echo phase2_share_pct = $&phase2share
echo dynamic_range_db = $&dr
.endc

.end
