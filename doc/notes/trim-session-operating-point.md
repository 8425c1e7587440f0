# Operating point inside the trim search

## Failure
In the full run, mismatch sample 10 of the trim bench stopped on its first time step ("Timestep too small ... trouble with node iref") during the typical search, and gain_error_mismatch read no value (extracted OTA, reltol 1e-3). The same sample ran when simulated alone.

## Cause
The search runs many transients in one ngspice process. The operating point of each starts from where the last transient ended, and this circuit has a second, latched solution in which the outputs lift the summing nodes into the tail. From a poor start the operating point needed gmin stepping and the transient could not leave it.

## Fix
`benches/trim_run.spice` sets a nodeset with both outputs at vdd/2, which every operating point of the session starts from. All ten samples then ran (0.002 to 0.026% gain error).
