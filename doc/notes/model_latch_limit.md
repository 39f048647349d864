# The model's latch delay is limited where the preamplifier saturates

## Failure
The model's first latch delay, t_0 + tau ln(V_1 / |dV|) with t_0 and tau
fitted on small inputs, was extrapolated to the reads the model bench
compares (erased and programmed cells, several hundred millivolts at the
latch's input), and gave those reads a latch faster than the transistors'
(found while the model bench was being built, 2026-12-21; the failing
figures were not kept).

## Cause
The preamplifier's output is clamped (its back-to-back output diodes hold
a full-steered output near 0.5 V), so beyond some input the latch sees no
larger signal and decides no faster; the logarithm keeps falling.

## Fix
t_latch = t_0 + tau ln(V_1 / min(|dV|, V_1)) (model/kavrel_model.sv): tau
and the line from the sense amplifier deck's small inputs, t_0 from its
large ones, V_1 where the two meet (0.23-0.60 V over the corners). The
model bench then agreed with the transistors within 0.15-0.71 % at the
five corners (CI run of 2026-12-21 10:02 UTC).

## Open
The compared reads are large signals, so they test t_0 rather than tau;
the sweep (doc/sweep.csv) compares reads near the reference at tt only.
