# The logic bench tests a variable, not a concatenation, for unknown bits

## Failure
With the margin outputs added, a mutant of the logic made the logic bench
report "an output unknown when READY rose" at every calibration, and the
same line printed every output it named as 0 or 1.

## Cause
Icarus Verilog 13 answers `$isunknown` of a concatenation wrongly, as it
does `$countones` (doc/notes/icarus_countones_concatenation.md). In a test
module `$isunknown({b0, b1})` with two known bits gave 1, and so did a
32-bit zero joined to one known bit; a 5-bit and a 1-bit value joined gave
0. The bench's check at READY's rise, 46 bits wide before the margin
outputs, had passed, but it could not be trusted either way.

## Fix
The bench assigns the 48 output bits to a variable and tests that. The
mutant is still caught, now by the steering checks alone, and the
unmodified logic passes. The reset test already counts unknown bits bit by
bit from a variable.

## Open
Nothing.
