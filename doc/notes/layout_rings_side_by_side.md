# kv_sa layout: generated guard rings sit 0.6 um apart

## Failure
kv_sa's first rows, each device's generated ring abutting its neighbour's:
CntB.a1, CntB.b, CntB.b2 and CntB.h1 at every shared ring side (52 errors).
With the rings 0.6 um apart, the latch's lv PMOS row failed NW.b (n-wells
0.38 um apart, 0.62 um needed).

## Cause
Abutted rings draw their contacts twice on one line; Magic's GDS output
merges the overlapping cuts into contact bars, which fail the bar rules. An
lv PMOS ring's n-well reaches only 0.31 um past the ring.

## Fix
Rings 0.6 um apart (layout/kv_sa.tcl, `gap`); one n-well painted over the
whole lv PMOS row. KLayout DRC: zero errors.

## Open
Nothing.
