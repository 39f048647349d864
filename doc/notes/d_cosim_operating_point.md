# The logic's outputs are all zero in reset, so the operating point is the reset state

## Failure
A whole-channel run started with the bit lines at 20 mV and the reference
row off, although RST_N was low: the operating point was not the reset
state, and the bit lines (17 pF in all) took hundreds of ns to charge.

## Cause
d_cosim's outputs are 0 until its first input event after time zero; the
operating point never runs the logic. With active-high selects and enables,
0 meant every switch open and the reference row off.

## Fix
The logic's outputs are encoded so that all zeros is the reset state: SEL_N,
SELCAL_N, SELREF_N, WLREN_N and HALF_N are active low, and the trim leaves
as TRIM_S = TRIM - 16 (reset code 10000 is 00000). The top restores the
polarity with kit inverters after the bridges. The operating point is now
the reset state: every bit line clamped, the reference row on, code 16 with
HALF on.

## Open
Nothing.
