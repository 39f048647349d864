# Devices with gate contacts on one side are drawn with set_y_to_guard 0.5

## Failure
The kit's KLayout deck (`signoff run --only drc`) found, in kv_ref's mirror
row (hv PMOS, gate contacts on top only, `botc 0`), ten pSD.i/pSD.i1 errors
(pSD enclosure of a PFET gate in thick oxide below 0.40 um), and in kv_sa's
hv NMOS row (gate contacts below only, `topc 0`) thirteen pSD.j/pSD.j1
errors (pSD space to an NFET gate in thick oxide below 0.40 um), all on the
side without contacts.

## Cause
With no gate contact on a side, the generator brings its guard ring to the
diffusion's own spacing rule there: the ring's implant edge lies 0.22 um
from the gate, where thick oxide needs 0.40 um.

## Fix
Every device drawn with contacts on one side gets `set_y_to_guard 0.5`
(layout/kv_ref.tcl, layout/kv_sa.tcl, lv devices too). KLayout DRC of both
leaves: zero errors.

## Open
Nothing.
