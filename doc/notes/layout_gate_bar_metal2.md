# kv_sa layout: drain vias sit away from the gate bar's Metal2

## Failure
kv_sa, devices drawn with `conn_gates 1` (bias mirror, bleeds, the hv PMOS
loads, the latch's reset PMOS): M2.b between the gate bar's Metal2 and the
drain vias' Metal2 pads; sources tied to the ring in Metal1 left lone Metal2
pads (M2.d).

## Cause
With `viagate 100` and `viadrn 100` the generator puts the bar's Metal2
0.1-0.2 um from each drain's via pad; at w = 0.5 um a drain has room for one
via only, beside the bar.

## Fix
Drain vias cover 60 % of the contact, anchored away from the bar (`viadrn
-60` with the gates below, `+60` above). At w = 0.5 um: the bleeds have no
gate Metal2 (`viagate 0`) and one Via1 on the bar between their drains; the
latch's reset PMOS have no drain vias and take a Via1 on a Metal1 strip 0.45
um beyond the diffusion (`stub ... -0.45`). Sources joined to the ring in
Metal1 get `viasrc 0`. KLayout DRC: zero errors.

## Open
Nothing.
