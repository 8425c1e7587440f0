# S3 PMOS well and the noise estimate

## Failure
With S3 a transmission gate, the noise bench read 56.2 dB of dynamic range at tt and 125 C (55.2 dB at ff), against 58 dB. About 70% of the phase-2 output noise fell below 100 kHz with a density that rose as 1/f in voltage.

## Cause
The S3 PMOS had its n-well on vdda, so its drain on the summing node was a junction reverse biased by about 0.65 V. Its shot noise is a current into the summing node, which floats in phase 2, so the frozen-phase .noise integrated it on the node's 3.4 pF from 1 kHz up. In the switched stage the summing node is reset every cycle, so that charge never builds up, but the estimate counts it.

## Fix
The n-wells of both S3 PMOS devices and of the X-reset PMOS in trim are tied to vicm, the switch's own source. The drain junction then sits near zero bias, its noise falls by a factor of about 40 at 1 kHz, and the body effect no longer weakens the PMOS. The noise bench then read 59.9 dB at tt and 125 C with the first redesign of the OTA (`signoff sim signoff/shelgain.toml noise --corner tt_1p20V_27C`, schematic). The summing node must not rise more than a diode drop above vicm, which holds with the margins of the OTA's input stage.

With the stronger PMOS, S3 became 24 um NMOS and 128 um PMOS a side, which holds 200 Ohm at every corner and supply pairing and halves the NMOS turn-off kick that the reset-residual measurement sees at p1e.
