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

## Result: the row is missed at ff_hot
The clean-clone CI run at commit b42d41f, the first with the direct
searches (verify bench, extracted core):

| corner | read trip | program-verify | erase-verify | moved down, up | DC margin | verify_trip |
|---|---|---|---|---|---|---|
| tt | 5.109 | 2.516 | 7.547 | 2.59, 2.44 | 2.53 | 0.047 |
| ss_cold | 5.016 | 2.734 | 7.266 | 2.28, 2.25 | 2.31 | 0.234 |
| ff_hot | 4.891 | 1.984 | 7.547 | 2.91, 2.66 | 2.77 | 0.516 |
| sf_cold | 5.047 | 2.516 | 7.516 | 2.53, 2.47 | 2.56 | 0.016 |
| fs_hot | 5.109 | 2.453 | 7.609 | 2.66, 2.50 | 2.49 | 0.109 |

(uA; the searches resolve 0.016 uA.) At ff_hot the program-verify trip is
0.516 uA below 2.5 uA, against the row's 0.4: 0.109 uA of read offset, 0.27
uA of margin above 2.5 uA (the DAC's unit follows kv_bias's current, high at
ff_hot), and 0.13 uA more of the down move than of the up move. The sum of
the read trip and the DC margin had given 0.383 uA there. The row stays
pending (kavrel:spec:verify_trip). No fix has been tried yet: a margin of
absolute DAC units spreads with the bias current (2.31-2.77 uA over the
corners), which with the read's offset and the asymmetry leaves no room in
0.4 uA; a margin taken from the reference column's current (half of it)
would track the reference cell instead.

Open: the goal verify_trip_error_mismatch is still the offset run's worst
read trip plus the DC margin's worst error over the mismatch run, an
estimate, since a direct search at 30 samples would cost about 75 core-
minutes.
