# kv_clamp layout: the n-well ring's well reaches 0.80 um past its centre line

## Failure
After its diffusion was widened to 0.34 um (TGO.f,
doc/notes/layout_ring_thick_oxide.md), the n-well ring round the clamp's
PMOS row failed NW.e1: NWell must enclose an n+ tie in thick oxide by 0.62
um; four edges had 0.60 um.

## Cause
`sg13g2::hvnwell_draw` grows the well 0.77 um from the ring's centre line:
0.62 um round its own 0.30 um diffusion, 0.60 um round 0.34 um.

## Fix
The `ring` proc of layout/kv_clamp.tcl paints the well 0.80 um from the
centre line of an n-well ring. KLayout DRC: zero errors.

## Open
Nothing.
