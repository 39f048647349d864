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
The circuit is unchanged. The two worst crossings are now rows of the
project's configuration (timer_window_slow_hot, timer_window_fast_cold), and
both fail.

## Open
- About 7 % of R4 in rhigh (-2300 ppm/K in the kit) would cancel rppd's
  temperature coefficient. The cost is rhigh's wider corner spread (sheet
  resistance +-25 % against +-10 %).
- The comparators' slowdown at 85 C is about half of the rise at ff. A tail
  bias that tracks temperature would reduce it.
- A wider window is the other route. The window's top protects DOUT by 17 ns,
  and the slowest read (ss, wcs, 85 C, 3.0 V, 1.08 V) gave DOUT at 15.27 ns.
  Its floor protects the signal, and the read bench read the 6 uA erased cell
  right at ff, bcs, -40 C. Neither case was run over mismatch.
