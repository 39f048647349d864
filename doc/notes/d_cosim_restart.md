# The offset search runs one ngspice process a step: d_cosim does not restart

## Failure
The plan's offset bench searched the trip point in a .control loop
(alterparam, reset, tran). After the first reset, d_cosim warned "mismatched
XSPICE/co-simulator input counts: 15/0" and its outputs stayed at 0: every
later run had no logic.

## Cause
ngspice does not restart the Icarus co-simulation on reset (nor after an op
analysis run before the transient).

## Fix
The offset bench is a command bench, benches/offset.py, that runs
benches/offset.sp once for the calibration and once for each bisection step,
each in its own ngspice process with the same seed and netlist, so the same
mismatch sample. Each step is one cycle: the clock starts high, the code
loads on its first fall and the first rising edge reads with it.

## Open
Nothing.
