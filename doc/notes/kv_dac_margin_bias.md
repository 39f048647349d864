# kv_dac: the verify margin follows the bias current

## Failure
tb_margin (kv_dac extracted, kv_bias as a schematic) measures the verify
margin at 2.313 uA at ss_cold and 2.774 uA at ff_hot, 2.718-2.830 uA over
30 samples at ff_hot. The margin rows (2.1-2.9 uA) are met, but at ff_hot
the margin leaves 0.13 uA (0.07 uA over the samples) of the ±0.4 uA that a
verify trip may be off, and the read trip alone is off by up to 0.234 uA
over the offset bench's 30 samples at tt. At tt the sum fits (0.07 uA of
margin error and 0.234 uA of read trip).

## Cause
The margin is 20 units of IBDAC/8, so it is 2.5 uA times IBDAC in uA.
IBDAC is a copy of kv_bias's current, a ratio of VBE and VT to rppd
resistors, and spans 0.919-1.099 uA over the corners. The reference cell's
5 uA does not follow it. The units' own mismatch adds about 0.025 uA
(sigma), most of it from IBDAC's mismatch in kv_bias.

## Fix
None in kv_dac. The units are the DAC's own, as planned, and the rows hold
the margin alone.

## Open
The verify bench (benches/verify/) takes the read trip after calibration and
the margin on the same netlist at each corner. Its first runs (2026-12-21,
tt, ss_cold and ff_hot, typical devices) gave verify errors of 0.135,
0.203 and 0.383 uA: at ff_hot the read trip sat 0.109 uA low and the
margin 0.274 uA high, so program-verify tripped at 2.117 uA, inside
±0.4 uA by 0.017 uA. A part whose read trip sits further from 5 uA there
(over mismatch it can be 0.234 uA off at tt) would leave ±0.4 uA. Over the
27 crossing conditions the margin spans 2.27-2.84 uA. Holding the verify
trips within ±0.4 uA everywhere needs a margin that does not follow the
rppd corner (for example a current set against the reference cell, or
IBDAC trimmed at test). Neither was tried.
