shelgain trim array bench

* The step between codes is a static gain, so each code is read from .ac with
* the clocks frozen in the amplifying phase and the input plates driven. The
* charge-held nodes are tied through 1 MH inductors as in the loop bench, and
* the gain is read at 100 kHz and 1 MHz, far above the ties' resonance (about
* 435 Hz at node X, where a read at 1 kHz is 24% large).

.include $ROOT/spice/shelgain.spice

.param kfb=0.29

* Supplies, reference and the amplifying phase held still
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u
Vphase2 p2 0 {vddd}
Vphase2b p2b 0 0
Vphase1 p1 0 0
Vphase1b p1b 0 {vddd}
Vearly p1e 0 0
Vearlyb p1eb 0 {vddd}

* Code pins, set for each code below
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* Inputs through 200 Ohm, open in this phase
Vcm cm 0 {vdd/2}
Rsourcep cm inp 200
Rsourcen cm inn 200

* Input plates driven about the input common mode, 1 V differential
Vplatep plp cm DC 0 AC 0.5
Vplaten pln cm DC 0 AC 0.5 180

Xdut vdda vddd 0 inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref
+ p1 p1b p1e p1eb p2 p2b sump sumn plp pln xp xn vctl vicm vocm vcmb shelgain_core

* ADC sampling capacitors
Cloadp outp 0 1p
Cloadn outn 0 1p

* Ties to the levels that the stored charge sets
* The summing nodes follow the output difference only. Following each output
* lifts them with the output common mode and latches the OTA with both outputs
* at vdda.
Ltiexp vicm xp 1Meg
Ltiexn vicm xn 1Meg
Bsump tiesump 0 V = v(vicm) + kfb*(v(outp) - v(outn))/2
Ltiesump tiesump sump 1Meg
Bsumn tiesumn 0 V = v(vicm) - kfb*(v(outp) - v(outn))/2
Ltiesumn tiesumn sumn 1Meg
Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(vcmb) - v(vocm)
Ltiectl tiectl vctl 1Meg

* Start the search away from the latched state
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd*0.4} v(sumn)={vdd*0.4}
.nodeset v(vcmb)={vdd*0.6} v(vctl)={vdd*0.6}

.control

* Keep every result in the constants plot, since each analysis makes its own
setplot const
op
let level = v(vddd)
set last = $curplot
setplot const
let supply = {$last}.level
destroy $last

let gain = vector(32)
let fast = vector(32)
let outworst = 0
let sumworst = 0
let code = 0
while code < 32

  * Set the code pins
  let remainder = code
  let bit = 4
  while bit >= 0
    let weight = 2^bit
    let high = floor(remainder/weight)
    let remainder = remainder - high*weight
    let pinlevel = high*supply
    alter vtrim$&bit dc = $&pinlevel
    let bit = bit - 1
  end

  * Check the operating point of this code
  op
  let outerror = max(abs(v(outp) - v(vocm)), abs(v(outn) - v(vocm)))
  let sumerror = max(abs(v(sump) - v(vicm)), abs(v(sumn) - v(vicm)))
  set last = $curplot
  setplot const
  let outworst = max(outworst, {$last}.outerror)
  let sumworst = max(sumworst, {$last}.sumerror)
  destroy $last

  * Gain from the input plates at both frequencies
  ac dec 1 100k 1Meg
  let ratio = real(-(v(outp) - v(outn))/(v(plp) - v(pln)))
  set last = $curplot
  setplot const
  let gain[code] = {$last}.ratio[0]
  let fast[code] = {$last}.ratio[1]
  destroy $last
  let code = code + 1
end

let outworstmv = 1e3*outworst
let sumworstmv = 1e3*sumworst
echo operating point over all codes: outputs within $&outworstmv mV of vocm and summing nodes within $&sumworstmv mV of vicm

* Step of each pair of adjacent codes at both frequencies, in % of mid-scale
let middle = gain[16]
let largest = 0
let smallest = 1e9
let rising = 0
let spread = 0
let code = 0
while code < 31
  let step = 100*(gain[code] - gain[code+1])/middle
  let stepfast = 100*(fast[code] - fast[code+1])/middle
  let next = code + 1
  echo codes $&code to $&next: step $&step % at 100 kHz and $&stepfast % at 1 MHz
  if step <= 0
    let rising = rising + 1
  end
  let largest = max(largest, step)
  let smallest = min(smallest, step)
  let spread = max(spread, abs(step - stepfast))
  let code = code + 1
end
let range = 100*(gain[0] - gain[31])/middle
let gainlow = gain[0]
let gainhigh = gain[31]
echo gain $&gainlow at 00000 and $&middle at 10000 and $&gainhigh at 11111
echo largest change of a step from 100 kHz to 1 MHz: $&spread %

* Refuse an array that is not read or does not fall with every code
if outworst > 25e-3 or sumworst > 25e-3
  echo the OTA is out of its range at some code, no figure printed
  quit 1
end
if rising > 0
  echo the gain does not fall at $&rising steps, no figure printed
  quit 1
end

* A read near the ties' resonance or the loop's bandwidth moves with frequency
if spread > smallest/20
  echo the steps move with frequency by more than a twentieth, no figure printed
  quit 1
end
echo step_max_pct = $&largest
echo step_min_pct = $&smallest
echo range_pct = $&range
echo step_spread_pct = $&spread
.endc

.end
