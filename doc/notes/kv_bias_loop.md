# kv_bias: its loop has no unity-gain crossing

**Failure.** The stability figure covered the clamp's loop alone. With the
bias block's loop broken in benches/stability.sp and its loop gain written to
stability_bias.dat, benches/figures.py stops on that file: "the loop gain
starts at 0.416, not above 1". No phase margin comes out for it.

**Cause.** kv_bias has one feedback loop, PG -> P1 -> GN -> N2 -> PG, and it
is positive: a beta multiplier holds its operating point because the loop
gain there is below one, and starts because it is above one at low current.
V(A) = V(B) is held by this same loop (N1 and N2 on one gate, equal
currents), not by an amplifier of its own. Broken at the gates of P1/P1c
(copies outside the cell, the originals at mult 1e-9, their gate capacitance
left on PG), T = -V(PG)/V(PGI) is -0.416 at tt and -0.402 to -0.429 over
the five corners, its magnitude largest at low frequency and 3 dB down at
0.7-0.9 MHz; it never reaches one, so there is no phase margin. Its gain
margin is 7.3-7.9 dB. Broken at the gates of N2 instead, the loop gain was
the same to 0.1 % (tt). The circuit before N = 30 had 0.58 (4.7 dB) at tt.
Schematic, 2026-12-21; the deck's clamp part did not parse (below), so the
bias part was run from the sign-off tool's own run.sp of each corner with the
clamp's lines taken out.

**Fix.** None in the figure yet: the deck writes stability_bias.dat and the
post script loads it beside the clamp's two states, so that pm_deg covers
both loops once the script can count this one.

**Open.**
- The figure must count a loop that never reaches one. A phase margin is
  undefined there; such a loop is stable at any phase, and what it can lose
  is gain: if T0 rose to one the operating point would no longer be held.
  Proposed: phase_margin gives no margin for a loop whose |T| stays under
  one at every frequency; stability_figures takes pm_deg over the loops that
  cross, and prints each other loop's gain margin, -20 log10 max|T| (here
  bias_gm_db, 7.3 dB at worst), held by its own row, for example 6 dB.
- The deck's clamp part no longer matches the cells' ports (kv_clamp now has
  DLH, kv_colsw eight pins, kv_dac its sense-node pins): `signoff sim
  stability` stops before any analysis at every corner.
- The break uses the schematic's device names (xbl.xp1, xbl.xp1c); once
  kv_bias is drawn the deck needs the schematic or the extracted names.
