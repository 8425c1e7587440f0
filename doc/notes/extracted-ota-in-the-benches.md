# Extracted OTA in the stage benches

## Failures
- With Magic's extracted OTA (745 PSP instances, one per finger), the step bench took 8 min 40 s at tt_1p20V_27C against 1 min 30 s with the schematic.
- The OTA bench read no stack margin: it probes devices by their schematic names (xmt, xm1 and so on), which the extraction numbers from x0.
- The switches bench could not place the cmfb alone, because the extracted OTA is flat and holds no cmfb subcircuit.
- The OTA's own configuration ran its bench without the bias netlist, which the bench instantiates.

## Fixes
- `scripts/merge_fingers.tcl` merges fingers in parallel into one instance with ng set, keeps every capacitor, and names each instance after its schematic twin. Both configurations name the merged netlist as `extracted`, which signoff accepts only if it matches the schematic and keeps Magic's capacitance. The step bench then took 1 min 30 s.
- The switches bench places an unbiased OTA and drives the cmfb's flat nets (xcm_ap and so on).
- `signoff/ota.toml` includes `build/netlist/bias.spice`.
