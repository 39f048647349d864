# The logic bench counts lines on DL from a variable, not a concatenation

## Failure
The logic bench's first run reported 1220 failures, nearly all "8 lines on
DL" or "7 lines on DL" while no array line was on DL and the calibration
line alone was, or none.

## Cause
Icarus Verilog 13 returns a wrong count for `$countones` applied to a
concatenation: `$countones({a, b})` with a 32-bit `a` of zero and a one-bit
`b` of one gave 14. The same bits assigned to a 33-bit variable first count
1.

## Fix
The bench assigns `{BL_ON_DL, SELCAL}` to a 33-bit variable and counts that.
Mutants of the logic that close a second line on DL (SELCAL in run reads,
SEL outside a read) are still caught.

## Open
Nothing.
