# The SAEN window misses slow and hot, and fast and cold

## Failure
tb_timer (kv_timer and kv_bias, schematic) was run at every crossing of the
operating range on 2026-12-21, at commit 4f6dd5f. It gave t_sa = 14.08-14.14
ns at ss with wcs passives at 85 C (all four supply pairs) and 9.44-9.49 ns at
ff with bcs passives at -40 C (three supply pairs, 9.51 ns at 3.0 V and
1.32 V). The window is 9.5-14 ns. At the five corners t_sa stays within
9.93-13.80 ns. The read bench read right under all of these conditions, with
0 errors at 10 and at 6 uA and access times of at most 15.27 ns
(doc/crossings.rst).

## Cause
At a fixed process, t_sa rises by 0.34-0.37 ns from -40 to 85 C. Two things
add up. First, VREF06/IBTIM, that is R4, rises 2.3 % over the range, so both
ramps take longer (rppd's first-order coefficient in the kit is 170 ppm/K).
Second, the comparators slow down. The corners place ss and wcs only at
-40 C and ff and bcs only at 85 C, and at those ends temperature pulls t_sa
back toward the middle. Over the whole range t_sa spans 9.44-14.14 ns, a
ratio of 1.50. The window allows 1.47, so no value of C2 puts both ends
inside it.

The fourth cycle of tb_timer was split at the ramps' crossings of VREF06 and
at the comparator outputs a and b (ns). This used a scratch copy of the deck
with added measures, run from the sign-off's own run folders.

| segment | ss wcs, -40 C | ss wcs, 85 C | ff bcs, -40 C | ff bcs, 85 C |
|---|---|---|---|---|
| supplies | 3.0 V, 1.08 V | 3.0 V, 1.08 V | 3.6 V, 1.08 V | 3.6 V, 1.08 V |
| STB to R1 at VREF06 | 5.108 | 5.230 | 3.658 | 3.750 |
| comparator A | 1.272 | 1.321 | 0.740 | 0.842 |
| a to R2 at VREF06 | 5.778 | 5.898 | 4.091 | 4.169 |
| comparator B | 1.288 | 1.322 | 0.737 | 0.834 |
| b to SAEN | 0.355 | 0.366 | 0.218 | 0.216 |
| t_sa | 13.801 | 14.137 | 9.444 | 9.811 |
| IBTIM, mean of 10 ns from STB (uA) | 1.834 | 1.801 | 2.241 | 2.186 |

## Fix
The comparators were changed in two ways, and C1 was cut from 10.0 to 8.6 fF
(2.4 x 2.4 um). C2 stays at 11.8 fF.

- Each comparator's ramp-side input device is four times as wide as its
  VREF06 side (1.2u against 0.3u, both 0.2u long). The comparator then trips
  below VREF06, and the offset grows with temperature and is larger at ss
  than at ff. A DC sweep of comparator A alone (2 uA in the tail diode, VDDL
  1.2 V, a scratch deck not kept) put the trip 71, 80 and 87 mV below VREF06
  at tt (-40, 27 and 85 C), 79-99 mV at ss and 55-69 mV at ff. The growth
  with temperature cancels R4's rise and the comparators' slowdown. The
  larger offset at ss narrows the spread over process.
- The tails were biased with VGS = VREF06, so their current followed the
  NMOS threshold. They now copy IBTIM. While IBTIM is dumped (idle and
  phase 3) it flows through a diode (XMt), whose gate is sampled on a
  37.5 fF MIM (XCh) and held while a ramp charges. Each tail is two units
  of the diode, 2.7-4.0 uA from ss to ff while its ramp crosses. The tails
  sit near triode, so this is short of 2 x IBTIM. The dump current was
  wasted before, so the bias costs no current.

Variants were first compared with scratch copies of tb_timer that also
timed the ramps and the comparators. Each was run at the four ends: ss with
wcs passives and ff with bcs passives, at -40 and 85 C, with supplies of
3.0 and 1.08 V for ss and 3.6 and 1.08 V for ff. t_sa is in ns.

| variant | ss, 85 C | ss, -40 C | ff, -40 C | ff, 85 C | latest / earliest |
|---|---|---|---|---|---|
| as it was | 14.14 | 13.80 | 9.44 | 9.81 | 1.50 |
| tails twice as wide, on VREF06 | 13.62 | 13.33 | 9.22 | 9.51 | 1.48 |
| pair 2:1 | 13.47 | 13.37 | 9.12 | 9.38 | 1.48 |
| tails twice as wide, pair 4:1 | 13.03 | 13.24 | 9.18 | 9.19 | 1.44 |
| tails from an ideal 4.5 uA, pair 4:1 | 13.85 | 13.96 | 10.23 | 10.27 | 1.36 |
| tails from the dump current, pair 4:1 | 13.95 | 14.09 | 10.26 | 10.23 | 1.38 |
| the same with XCh, C1 8.6 fF (built) | 13.51 | 13.56 | 10.00 | 10.03 | 1.36 |

The ideal source showed that a tail current that does not follow the NMOS
corner is worth more than a faster comparator. The dump current gives one
with no extra current.

Attempt 1, the circuit as built, was run with tb_timer at every process
corner (tt, and ss, ff, sf, fs through ss_cold, ff_hot, sf_cold and fs_hot,
which set their passives), at -40 and 85 C, under all four supply pairs,
and at typical. That is 41 runs of `signoff sim signoff/kavrel.toml tb_timer
--corner CORNER --at temp=T --at vdd=V --at vddl=L -j 1` (kv_timer and
kv_bias schematics) on 2026-12-21. The same grid was run on the circuit
before the change.

| figure | before | attempt 1 |
|---|---|---|
| t_sa, earliest | 9.444 ns (ff, bcs, -40 C, 3.6 V, 1.08 V) | 10.004 ns (same) |
| t_sa, latest | 14.136 ns (ss, wcs, 85 C, 3.0 V, 1.08 V) | 13.565 ns (ss, wcs, -40 C, 3.0 V, 1.08 V: ss_cold) |
| t_sa, change from -40 to 85 C | +0.33 to +0.48 ns | -0.05 to +0.12 ns |
| t_eq | 4.54-6.79 ns | 4.72-6.32 ns |
| sense window t_sa - t_eq | 4.91-7.35 ns | 5.28-7.24 ns |
| window change, condition by condition | | -2.1 % (ss, 85 C, 3.0 V, 1.08 V) to +8.8 % |
| VDDL current plus IBTIM, 25 MHz | 6.82-12.97 uA (9.49 at tt) | 6.48-10.35 uA (8.19 at tt) |

t_sa keeps 0.50 ns from the floor and 0.43 ns from the top. The four rows
timer_window, timer_window_fast_hot_low_supply, timer_window_slow_hot and
timer_window_fast_cold are met (`signoff sim signoff/kavrel.toml tb_timer
--corner tt,ss_cold,ff_hot,sf_cold,fs_hot`, 10.00-13.56 ns). IBTIM is
unchanged, so the VDDL current alone fell by the same amounts, from 7.49 to
6.19 uA at tt.

The read bench (extracted core) was run on the changed timer at tt and at
the two crossings. It read right at all three, at 10 and at 6 uA.

| condition | access erased, programmed | clamp window | trim code |
|---|---|---|---|
| tt | 12.50, 12.54 ns | 0.5738-0.5999 V | 15 |
| ss, wcs, 85 C, 3.0 V, 1.08 V | 14.53, 14.62 ns (15.18, 15.27 before) | 0.5690-0.5993 V | 15 |
| ff, bcs, -40 C, 3.6 V, 1.08 V | 10.84, 10.89 ns (10.29, 10.34 before) | 0.5797-0.6026 V | 15 |

The model bench at tt gave access_error_pct 0.297 (t_sa 11.61 ns). With
tests/faults/fault_timer_cap.patch applied to a copy, tb_timer at tt gave
no t_sa, because its measure of the fourth SAEN rise found nothing. A
scratch copy of the deck that timed every edge found SAEN 18.29 ns after
STB in the cycles whose STB lasts 20 and 22 ns, and none in the 18 ns
cycle. The model bench on that copy gave t_sa 18.23 ns at tt and
21.60 ns at ss_cold, after CLK falls at 18 ns (45 % duty), and
access_error_pct 100 at both. Before the change the same fault gave 19.11 ns
at tt.

## Open
- tb_timer has not been run over mismatch. The VREF06-side devices are now
  0.3u x 0.2u. Every 10 mV of a comparator's offset moves its ramp's
  crossing by about 1.7 %.
- With the fault patch, the model bench's timer now puts SAEN 0.68 ns
  after CLK falls at tt, against 1.56 ns before. At 50 % duty CLK would
  fall 1.3 ns after SAEN there, and the fault would not show at tt.
- kv_timer is a schematic with estimated wire loads. The sampled node
  (tail_gate) and its hold capacitor are not drawn.
