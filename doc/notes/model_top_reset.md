# The model's sweep read nothing: its top released a reset that had no edge

## Failure
The first `make sweep` gave, at all five corners, 28 wrong reads of 46 on
the model, trim code 16 (the reset code) after calibration, and no change
of DOUT in the whole run. The model bench's own reads (trim loaded) had
passed at every corner an hour before.

## Cause
benches/model/model_top.sv declared RST_N with the value 0, so it was low
from time 0 with no edge, and raised it at 5 ns, before CLK's first rise at
10 ns. Meanwhile rtl/kv_ctrl.sv gained gated clocks: its sequence register
is reset on RST_N's falling edge or at a clock edge while RST_N is low, and
got neither, so it stayed unknown, and so did STB. The model strobes on
STB's rising edge, and an unknown STB never gave one. In ngspice the
logic's first input values arrive as changes from unknown, so the
channel's decks (the same reset timing) see RST_N fall and were not
affected.

## Fix
model_top drives RST_N from unknown to 0 at 1 ps, as the bridges deliver
it in ngspice, and raises it at 5 ns. The sweep then calibrated and read
at every corner.

## Open
A bench of the logic that holds RST_N low from its declaration and
releases it before the first clock edge still leaves the logic unknown.
