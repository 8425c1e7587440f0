# Operating point of the frozen-clock benches

## Failure
With the charge-held nodes tied through 1 GOhm, the loop bench at tt_1p20V_27C put the summing nodes 40 mV above their stored level and the outputs 40 mV below vocm. Without a starting point the operating point also settled in a latched state with both outputs at vdda, the summing nodes 0.2 V high and the tail off. The noise bench in phase 1 fought S3 with the summing-node ties and latched the same way.

## Cause
Gate tunnelling in the thin-oxide input pair and the off-state leakage of the switches are tens of pA. Across 1 GOhm that is tens of mV. The latched state is a second solution of the positive common-mode path through the summing nodes and the tail (see the note on the common-mode loop sign).

## Fix
Each charge-held node is tied through a 1 MH inductor to the level its charge sets. The inductor is a short at DC, so leakage no longer moves the operating point, and it is over 6 GOhm from 1 kHz up and makes no noise. The decks start from a .nodeset with the outputs at vdda/2. In the noise bench the ties of the summing nodes, plates and X sit behind resistors that are open (1e15 Ohm) in phase 1, where their switches give those nodes a DC path, and 1 Ohm in phase 2. After the change the loop bench at tt_1p20V_27C reads the outputs 3.5 mV from vocm and the summing nodes 1.0 mV from vicm.
