# vcmb replica loop in phase 2

## Failure
In the switched stage vcmb oscillated through every phase 2. The hold bench (phase 2 held 1 us after a full-scale step, OTA extracted) read vcmb swinging 120 to 127 mV p-p over the last 100 ns of the hold at the four corners, 0.98 to 1.04 times its swing 20 to 120 ns into it, and the output common mode 2.2 to 4.2 mV p-p there. The loop bench had printed 58 to 67 degrees of replica margin, because its replica copy drove a MIM as large as both refresh capacitors, which vcmb carries only in phase 1. With vcmb loaded as in phase 2 the same bench read -26.8, -64.0, -9.9 and -44.3 degrees at tt_1p20V_27C, ss_1p08V_m40C, ss_1p08V_125C and ff_1p32V_m40C, crossing at 90 to 190 MHz. As in phase 1 it read 67 to 97 degrees.

## Cause
The replica amplifier's output (vcmb) is a high-impedance node whose pole the nulling zero of the replica's Miller capacitor was set to cancel. That pole held only while the refresh capacitors hung on vcmb. In phase 2 they leave it, the pole moves up by about twenty times, and the uncancelled zero lifts the loop gain up to where the pole at vq and the replica's output pole add their lag.

## Fix
vcmb gets a capacitor of its own inside the replica (CD, 36 by 36 um cap_cmim, 1.95 pF), four times both refresh capacitors, so their switching moves the pole at vcmb by a quarter at most. The nulling resistor doubles to 80 um of rppd (about 42 kOhm) so that its zero meets the lower pole. The loop bench then reads 68.8 to 73.9 degrees with vcmb as in phase 2 and 70.0 to 77.8 degrees as in phase 1, at the four corners and at 125 C on fast and slow devices with either supply (`signoff sim signoff/shelgain.toml loop`, one corner at a time, OTA extracted). In the hold vcmb's late swing is 0.0004 to 0.006 times its early swing, and the output common mode's 0.001 to 0.013 times.

The same capacitor holds vcmb against the kick of the refresh switches. The startup bench reads the common-mode error at ready as +3.6, +1.7, +2.0 and +6.3 mV at the four corners, against +5.6, +2.7, +3.0 and +7.5 mV before.

## Sizing
Before the bench loaded the copies with the real cmfb, the capacitor and resistor were chosen on the old copy with a plain capacitor for the refresh load (30 fF for phase 2, 510 fF and 1 pF for phase 1), over the four corners and the six hot-point runs. The least margin over all thirty runs of each pair, in degrees, was:

| CD side, um | RZ 39 um | 64 um | 80 um | 96 um | 112 um | 160 um |
|---|---|---|---|---|---|---|
| 28 | 45.1 | | 59.9 | | | 20.8 |
| 32 | | 62.7 | 64.8 | 60.5 | 55.5 | |
| 36 | 40.2 | 60.7 | 67.7 | 65.1 | 61.3 | 46.0 |
| 40 | | 58.6 | 66.3 | 68.4 | 65.5 | |
| 50 | 32.9 | | 61.9 | | | 65.1 |

36 um with 80 um holds within 2 degrees of its least margin across the three loads. 40 um with 96 um gains under a degree for 23% more area. The old 39 um resistor leaves at most 45 degrees with any of these capacitors.

## Loop bench copies
The old copy hung its gates on the same bias lines as the OTA whose loops the bench measures. With the copies moved behind followers the common-mode loop read 54.7 degrees at ff_1p32V_m40C on the old replica, where the bench with the copy on the lines had read 55.0. With CD in the replica it reads 55.3 degrees there.
