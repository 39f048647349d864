# The verify trips are searched on transistors, not added up from the read trip and the DC margin

## Failure
The verify bench gave each verify trip as the read trip (searched after
calibration) less or plus the margin from kv_dac's DC deck, whose sense
nodes are held at SAREF's read level. Searched directly on the extracted
core at tt (the CI run's verify deck at commit bf83dfe with MODE held at 01
or 10 and the search's bracket moved to 2.5 or 7.5 +- 1 uA), the trips were
2.516 uA (program-verify) and 7.547 uA (erase-verify), against 2.584 and
7.635 uA from the sum: the row verify_trip read 0.135 uA where the trips
were 0.047 uA from their targets. The margin moved the trip by 2.59 uA down
and 2.44 uA up, not by the DC deck's 2.53 uA both ways. The row at ff_hot,
0.383 uA against 0.4 by the sum, was then an estimate that could lie either
side of the limit by that much.

## Cause
A sum of a transient figure and a DC one measures neither read: in a verify
read 1.25 uA more or less flows on each sense node and the sense nodes
settle at other voltages than the DC deck's, so the margin's effect on the
trip is not its DC current difference. Why the two directions differ by
0.15 uA was not analysed.

## Fix
benches/verify/verify_bench.py searches all three trips, each in its own
deck: calibration (at the read level, whatever MODE holds), then six reads
over 5, 2.5 or 7.5 +- 1 uA with MODE 00, 01 or 10 held from the start.
benches/offset_search.inc takes its bracket's centre from vicell's value in
the deck and prints trip_in_bracket; the offset and drift benches keep
5 uA. The DC margin is still printed beside the trips, and its rows
(margin_pv, margin_ev and their mismatch runs) stay. The bench now costs
three decks a corner instead of one (about 150 s more a corner).

Open: the goal verify_trip_error_mismatch is still the offset run's worst
read trip plus the DC margin's worst error over the mismatch run, an
estimate, since a direct search at 30 samples would cost about 75 core-
minutes.
