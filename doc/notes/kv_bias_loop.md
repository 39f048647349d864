# kv_bias: its loop never reaches unity gain, so its figure is a gain margin

## Failure
The stability figure covered the clamp's loop alone. With the bias block's
loop broken in benches/stability.sp and its loop gain written to
stability_bias.dat, benches/figures.py stopped on that file: "the loop gain
starts at 0.416, not above 1". No phase margin came out for it.

## Cause
kv_bias has one feedback loop, PG -> P1 -> GN -> N2 -> PG, and it is
positive: a beta multiplier holds its operating point because the loop gain
there is below one, and starts because it is above one at low current. V(A)
= V(B) is held by this same loop (N1 and N2 on one gate, equal currents),
not by an amplifier of its own. Broken at the gates of P1/P1c (copies
outside the cell, the originals at mult 1e-9, their gate capacitance left on
PG), T = -V(PG)/V(PGI) is -0.416 at tt and -0.402 to -0.429 over the five
corners, its magnitude largest at low frequency and 3 dB down at 0.7-0.9
MHz; it never reaches one, so there is no phase margin. Its gain margin is
7.3-7.9 dB. Broken at the gates of N2 instead, the loop gain was the same to
0.1 % (tt). The circuit before N = 30 had 0.58 (4.7 dB) at tt. Schematic,
2026-12-21; the deck's clamp part did not parse then, so the bias part was
run from the sign-off tool's own run.sp of each corner with the clamp's
lines taken out.

## Fix
A loop whose |T| stays under one at every frequency has no phase margin; it
is stable at any phase, and what it can lose is gain: if T0 rose to one the
operating point would no longer be held. The stability bench prints the bias
loop's gain margin, -20 log10 max|T|, as gain_margin_db, held by its own row
(bias_loop_gain_margin, at least 6 dB); pm_deg covers the clamp's loop. The
deck's clamp part has the cells' ports again (kv_clamp with DLH, kv_colsw
with eight pins, kv_dac with its sense-node pins). The sign-off run that
doc/results.rst names: gain margin 7.34-7.91 dB over the five corners.

## Open
The break uses the schematic's device names (xbl.xp1, xbl.xp1c); once
kv_bias is drawn the deck needs the schematic or the extracted names.
