# The hold switch is the read switch's size, so a column's switch event cancels on its bit line

## Failure
tb_clamp at tt (schematic, first cut of the hold line, hold switch 0.5/0.45
um): when column 0 moved from the hold line onto DL, its bit line rose from
0.655 V to 0.667 V within 0.5 ns, just as the row reached 90 %, the clamp
window's start; at ff_hot that would cost clamp_high its margin.

## Cause
An NMOS switch that turns on draws its channel's electrons from its source
and drain: about 10 fC for the 2.5/0.45 um read switch at 3.3 V, most of it
from the bit line (0.55 pF), the rest from DL, which rose 22 mV. The small
hold switch, turning off at the same time, gave back only a fifth of that.

## Fix
The hold switch is the read switch's size (2.5/0.45 um): its turn-off pushes
onto the bit line about the charge that the read switch's turn-on takes, so
the line moves only by DL's share. tb_clamp at tt: peak 0.659 V instead of
0.667 V; the returning line is back within 0.1 mV of DLH 2 ns after the read
ends, against 30 mV with the small switch.

## Open
The two shifter outputs do not switch at the same instant (OUTB falls fast,
OUT rises through the weak pull-up), so the line dips, then rises; the net
event is the same in every read and the calibration trims it.
