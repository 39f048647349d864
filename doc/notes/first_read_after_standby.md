# DL has no charge-cancelling dummy: opening 31 switches leaves it low, which Mcc restores

## Failure
In the read bench at tt (schematic), the four reads of a burst were right,
and the first read after two standby cycles (erased, row 0) gave DOUT = 0.
The bit line sat at 0.65 V at SAEN instead of 0.61 V.

## Cause
Standby closes all 32 column switches; the first read opens 31 of them at
the strobe. Each switch's channel charge leaves mostly through its own bit
line (512 fF) rather than DL, of which each switch has only a few tens of
fF; the half-size dummy on DL (gate on SELB, rising after SEL falls) then
took back a full half from DL alone. DL rose by 0.2-0.3 V, which cuts Mcc
off; only the cell, bleed and DAC currents, 15-20 uA, bring DL back down, so
DL stayed high through the EQ release and SAIN was charged by the mirror
with nothing taken away. The dummy switches on DLREF, whose bit-line side is
a stub of a few fF, put their whole charge on DLREF instead, a dip to about
0.2 V: the two sides were not alike.

A block bench of the clamp, reference branch, DAC and 31 switches opening
(tt; the channel's devices; EQ released 4 ns after the switches) gave SAREF
- SAIN at SAEN, erased cell:

| DL dummy | DLREF dummies | SAREF - SAIN |
|---|---|---|
| half size | with 5 fF stubs | -0.80 V (wrong) |
| half size | none | -0.80 V (wrong) |
| quarter size | none | +0.40 V |
| none | none | +0.43 V (a burst read: +0.43 V) |
| none | none, at ss_cold, ff_hot, sf_cold, fs_hot | +0.41 to +0.46 V |

## Fix
No dummy on DL and no dummy switches on DLREF. Opening switches now leave DL
a little low (to 0.35-0.50 V for 2 ns), which Mcc, a follower, restores
while EQ holds SAIN to SAREF: DL is back within 10 mV of its level when EQ
releases. The plan's dummies (design review R1) are replaced by this; the
read bench's first read after standby covers it.

## Open
Nothing.
