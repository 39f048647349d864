# kv_sa: bleeds, a small PMOS mirror and an output clamp bring the preamp back after a large read

## Failure
The first cut of the preamplifier (tail 2 uA per side, PMOS mirror 1:1 with
2u/1u devices, NMOS loads at L=1u, no bleeds, no clamp) made 4 wrong
decisions of 17 in tb_sa at tt: every 20 mV read that came right after a 1 V
read of the other sign (reads 5, 7, 13 and 15). Small-signal figures were
fine (gain 6.1, f-3dB 58 MHz).

## Cause
A 1 V difference steers the whole tail to one side and the bench holds it
until the next read's equalisation. On the side turned off, the PMOS diode
node floats up towards VDDH - |Vtp| (about 19 fF of mirror gates) and the
preamp output is held at ground by its cross-coupled NMOS. With 2 uA
branches both take several ns to slew back, so at SAEN the preamp still
showed the last read: -0.50 V across its outputs where +0.1 V was due.

## Fix
- PMOS mirror at L=0.5u, 1u diode and 2u copy: a quarter of the gate area on
  the diode node; mirror 1:2, so 5 uA per output branch.
- 0.5 uA bleeds (from IB) on both pair drains: the diode of the side turned
  off keeps a current and its node stays near where it works.
- NMOS loads at L=0.5u; the pair widened to 8u/0.5u (W/L=16, gm/Id about 24)
  to win back the gain; Wx/Wd raised to 0.75.
- Two back-to-back lv NMOS diodes across the preamp outputs hold a
  full-steered preamp to about 0.5 V of difference instead of 0.9 V.

After the fix: no wrong decision or glitch at the five corners and at ff_hot
with VDDH 3.0 V and VDDL 1.08 V; VDDH current rose from 10 to 19 uA.

## Open
At tt the 20 mV read after a 1 V read reaches the latch with 55 mV across
the preamp outputs against 105 mV for a 20 mV read after a small one: the
bench's source (20 kOhm, 60 fF) itself settles to the new difference only
about 8 ns into the read, and the preamp lags it by about 1.5 ns. With
mismatch (10 samples at tt, preamp offset 3.9 to 16 mV) 6 of 10 samples made
1 to 5 wrong decisions, all on 20 mV reads, mostly those after a 1 V read;
the reads of 200 mV and 1 V were all right. In the channel the sense margin
is 150 mV or more.
