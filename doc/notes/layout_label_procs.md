# Layout scripts: a missing label stops the script

## Failure
The four layout scripts carried their own copies of the drawing procs, and
the copies had drifted. In kv_clamp and kv_dac, a device label that
`findlabel` did not find left the box where it was, and the script went on
drawing from that point. A port label painted its own pad, so a label put
beside its wire would have made a small island of its own.

## Cause
Each script was written from the last one and patched where its own DRC
needed it (via pad sizes, TopMetal1), so no fix reached the others.

## Fix
`layout/draw.tcl`, sourced by each script, holds the procs: rectangles, a
device's label point, placement of a kit device, via stacks and port
labels. The label point stops the script with "no label INST/NAME". The
port label paints nothing and stops the script unless its metal, or a via
on it, is already painted in the top cell under the label's centre. kv_sa
draws its Metal3 tracks before it labels their ends, and kv_ref draws the
EQ and EQB lines before it labels them.

The GDS written by kv_ref, kv_sa and kv_dac are unchanged (KLayout XOR of
every layer and label against the former scripts' output: no difference),
as was kv_clamp's before its follower row was redrawn.

## Open
Nothing.
