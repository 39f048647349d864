# The noise estimate counted the preamplifier's noise as integrated current

## Failure
The first noise bench integrated the input-referred current density S_i(f)
with the window's sinc^2 up to 1/T. At T = 5 ns it gave 33-57 nA rms over
the five corners (build run noise7, 2026-12-21), at fs_hot within 1 % of the
57 nA row; 25 nA at tt with T = 7 ns.

## Cause
Above about 60 MHz S_i rises steeply (1.8 pA/sqrt(Hz) at 10 MHz, 6.4 at
100 MHz, 745 at 1 GHz at tt): it is the preamplifier's own noise referred
back to the cell through the sense node's falling gain. That noise is not
integrated by the window; the latch samples it at the preamplifier's output
at SAEN. Weighting it as current with sinc^2 up to 1/T made the figure
depend mostly on where the integral stopped.

## Fix
Two terms, split where S_i has doubled from its 1 MHz value (53-75 MHz):
below, S_i integrated over the window; above, the output density integrated
as the latch sees it, referred back by the window's gain (about 0.30 V/uA).
20.2-22.0 nA over the five corners (run noise8), 12 nA of it the
preamplifier's.

## Open
The estimate leaves out EQ's kT/C at release, the latch's own noise and
noise below 1 kHz; ngspice has no periodic noise analysis.
