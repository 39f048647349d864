# kv_clamp layout: guard-ring diffusions are 0.34 um wide for TGO.f

## Failure
The kit's KLayout deck (`signoff run --only drc`) found TGO.f, ThickGateOx
narrower than 0.86 um, along ring edges 0.84 um wide: the top edge of a
second substrate ring round the DAC's switch row, the top edge of the
clamp's substrate ring and the top edge of its n-well ring.

## Cause
`sg13g2::hvsubconn_guard_draw` and `sg13g2::hvnwell_draw` draw a 0.30 um
diffusion; Magic's GDS output grows the thick oxide 0.27 um round it (0.84
um). Its minimum-width growth (0.86 um) acts on whole shapes, and a ring is
one large shape, so an edge far from any device keeps 0.84 um; edges within
0.86 um of a device's own thick oxide are bridged to it and pass, which is
why the DAC's array ring passed.

## Fix
layout/kv_clamp.tcl draws its rings through a `ring` proc that widens the
ring diffusion to 0.34 um on every side (0.88 um of thick oxide). The DAC's
switch row has no ring of its own: a 0.36 um substrate tie strip above it,
joined to the array ring (the switches are 9 um from that ring). KLayout DRC
of both leaves: zero errors.

## Open
The generator's rings stay 0.30 um wide; a ring in another leaf passes only
where a device lies within 0.86 um of its edge.
