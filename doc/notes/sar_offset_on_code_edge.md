# The logic bench calibrates only at offsets off a code's edge

## Failure
The logic bench calibrated at an offset of 0 uA before its burst of reads
and expected code -1; under the planted SAR fault the miss line showed that
expectation, and on the working logic it passed only because DOUT happened
to hold a low.

## Cause
An offset of k times the step (0.25 uA) puts a trial exactly at dI = 0: the
model makes no decision there and DOUT keeps the previous read's value, so
either neighbouring code is the SAR's result, and the bench's nearest code
is a tie between the two.

## Fix
Every offset the bench calibrates at lies at least 0.01 uA from an edge: the
edge sweep takes k x 0.25 uA +- 0.01 uA, the other calibrations 0.1, -0.4,
0.6, 1.3, -2.2, 2.6 and +-3.9 uA. The bench counts a miss for an offset
within 0.001 uA of an edge, so a later change cannot bring one back
unnoticed.

## Open
Nothing.
