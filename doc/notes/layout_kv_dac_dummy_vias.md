# kv_dac layout: the dummies' drains carry no lone Metal2 pads

## Failure
The first KLayout DRC of the DAC layout found 32 M2.d errors, Metal2 shapes
under 0.144 um^2, all on drains of dummy units.

## Cause
Each row of units is one generator cell with `viadrn 100`, which puts a Via1
and a 0.20 x 0.44 um Metal2 pad on every drain. An active unit's pad grows
into its Metal2 stub to the group's line; a dummy's pad stays alone.

## Fix
The two rows of dummies are drawn with `viadrn 0`, and the dummy at each end
of a unit row gets a 0.30 x 0.60 um Metal2 patch over its drain pad. KLayout
DRC: zero errors.

## Open
Nothing.
