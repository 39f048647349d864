# kv_clamp layout: the hold follower joins the followers' common centroid

## Failure
The hold follower Mch (XMCH, 12/0.8 um in three fingers) was drawn after
the followers' row, beside a dummy, outside the common centroid that Mcc,
Mcr and Mrep share. DLH is meant to sit at DL's idle level, so a gradient
across the row reaches DLH as an offset that the layout does not cancel.

## Cause
The followers were drawn in 2-finger units of 8 um (three each), and Mch is
one and a half such units. No arrangement of whole 2-finger units puts a
device of three fingers on the same centroid as the others.

## Fix
All four followers are drawn in one 3-finger unit (w = 4 um a finger,
l = 0.8 um): Mcc, Mcr and Mrep two units each, Mch one. The row is
d a b c h c b a d (a Mcc, b Mcr, c Mrep, h Mch, d dummy), each pair mirrored
about Mch in the middle, with the drains on the even diffusions left of the
middle and on the odd ones from it. Every device's centroid is Mch's, and
every finger of the four has the same shape.

`signoff run signoff/kv_clamp.toml` on it: DRC and LVS clean, the row
erased_line 0.5757-0.5812 V over the five corners (0.5757 V at fs_hot, as
before), the planted OTA fault caught, area 4377 um2 (4595 before, the row
is 4.4 um shorter without the separate Mch and its dummy).

## Open
A 3-finger unit has one drain at an end of its diffusion, where a 2-finger
unit had its drain in the middle: the extracted SAIN junction of Mcc grows
from 4.56 to 5.76 pm2 (26.3 to 34.9 um of perimeter), and its wiring in the
cell from 11.5 to 12.3 fF, about 2.5 fF on a sense node of 130-155 fF.
SAREF (Mcr) grows alike. The whole-channel rows have not been rerun on this
layout here.
