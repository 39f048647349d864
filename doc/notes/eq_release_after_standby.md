# EQ releases 5.4 ns after the strobe so that the first read after standby has no offset of its own

## Failure
The first offset run (tt, mismatch sample 1) found the trimmed trip point at
4.45 uA, an offset of 0.55 uA, where the calibration had picked code 17 and
the untrimmed trip lay 0.19 uA from 5 uA: the search's reads, each the first
after reset with all switches closed before it, disagreed with the
calibration's burst reads by about 0.4 uA.

## Cause
Opening 31 column switches dips DL (doc/notes/first_read_after_standby.md);
Mcc restores it by drawing from SAIN and SAREF while EQ holds them together,
and the mirror was still settling when EQ released 3.8 ns after the switches
opened. A block bench at a balanced 5 uA cell gave SAREF - SAIN at SAEN of
-35 mV in a burst read against +8 mV after the switches opened (about 0.5 uA
apart); with EQ released one ns later, -17 mV against -12 mV (0.06 uA).

## Fix
kv_timer releases EQ later: C1 = 10 fF, C2 = 12.7 fF (t_eq 5.4 ns, t_sa 11.7
ns at tt; t_sa unchanged), a sense window of 6.2 ns instead of 7.3 ns.

## Open
Nothing. (C2 is 11.8 fF since; doc/notes/kv_timer.md.)
