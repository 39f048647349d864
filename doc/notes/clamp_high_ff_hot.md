# The erased line's idle step sets the clamp window's start at ff_hot

## Failure
The read bench at ff_hot gave vbl_erased_max_v = 0.659 V against the 0.66 V
limit (schematic, 8/0.8 followers, 5 uA bleeds).

## Cause
Between reads the selected bit line idles at the bleed and DAC current only
(7 uA against 17 uA in an erased read); with the followers in moderate
inversion it idles 60-70 mV above clamp level, and at the window's start
(the row at 90 %) it has not yet come down.

## Fix
Bleeds of 6 uA (the top of the plan's 4-6 uA) and followers of 24/0.8 (W/L
30, nearer weak inversion): the idle step is smaller and the line settles
faster. Read bench at ff_hot: 0.652 V; over the five corners 0.591-0.652 V.

## Open
Nothing.
