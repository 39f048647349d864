# kv_dac layout: the margin groups load the sense nodes

## Failure
The first drawing put the 20 margin units into a 15-row array of 4
columns, spread over every column like the trim groups. The wiring on the
nets that sit on SAIN in a read at code 16 rose from 26 to 46 fF, and at
code 0 from 3 to 36 fF (extracted capacitance). In the model bench's sense
deck at tt (the margin's pins at the read level), the fitted
C_SAIN rose from 157 to 176 fF and the signal at the end of the sense window
fell by 16 % (18.3 to 15.5 mV for 0.5 uA).

## Cause
In a read group A hangs on SAIN and group B on SAREF through switches in
their linear region, so each group's drain wiring and junctions load its
sense node. Spread over four columns of a taller array, group A's lines ran
the whole height beside the trim groups' and group B's lines (6.4 fF to
group B alone), and the trim groups' own lines grew with the array.

## Fix
The array is 10 rows of 6 columns. The trim groups keep their former plan
in the four outer columns, and the margin groups hold the two centre
columns alone, point-symmetric about the centre. Wiring on SAIN's nets at
code 16 is 43.5 fF, at code 0 17 fF, at code 15 56 fF (was 75 fF in the
first drawing). The model bench at tt fits C_SAIN at 173 fF and the signal
falls by 14 % (18.3 to 15.7 mV). The read bench at ss_cold, run on a copy
whose top ties the new pins to the read level, read every cell right, the
6 uA cell too, with access 14.63 and 14.74 ns.

## Open
Group A on SAIN in a read is inherent to the plan, so most of the load
stays. The noise bench's input-referred noise rose from 21.3 to 23.2 nA at
tt. The whole-channel benches (read at the other corners, pattern, offset,
startup) were not run on this drawing.
