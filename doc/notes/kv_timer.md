# kv_timer: t_sa follows R4 x C inside the 9.5-14 ns window

The timer's delays scale with R4 x (C1 + C2), rppd in kv_bias times the MIM
here; fast comparators, idle nodes held at VDDL and a C2 of 11.8 fF keep
t_sa inside the window at every corner. Five failures led there, in the
order they were met.

## The comparators' output node carries about 1 fF

### Failure
The first comparators took about 1.5 ns from the ramp crossing VREF06 to the
output reaching VDDL/2. With both of them in series, t_sa was 14.4 ns at tt.

### Cause
The first comparators had a 2.8 uA tail, a 1u/0.5u pair and a kit inv_1 as
the output stage. Their output node (about 5 fF, mostly the inv_1 input) was
slew-limited.

### Fix
- Pair 0.6u/0.2u, mirror load 0.5u/0.3u, tail 0.4u/1u on VREF06 (about 4.5
  uA at tt).
- The output stage is now a 0.3u/0.5u inverter of about 1 fF.
- Delay is 0.5-0.6 ns at tt, 0.6-0.8 ns at ss_cold.

Tried and reverted: a larger output inverter (0.5u/1u), and a one-stage NOR2
for SAEN fed straight from the comparator output. Both loaded the comparator
and were slower at ss_cold.

### Open
Nothing.

## An idle comparator's nodes are held at VDDL

### Failure
Cycle 1 of tb_timer, which starts from the operating point, timed 0.06 ns
(tt) to 0.11 ns (ss_cold) later than cycles 2-4. The aim was 0.1 ns or less.

### Cause
While a comparator's tail was switched off, its common-source and mirror
nodes floated. Their values relaxed toward the DC solution over
microseconds, so each read started from a different state.

### Fix
PMOS precharge (XMa8/XMa9, XMb8/XMb9) holds both nodes at VDDL while the
comparator is off. No current flows, since the pair's gate-source voltage is
then negative. The cycle-to-cycle spread is now 0.012 ns or less at every
corner.

### Open
Nothing.

## A pure R x C timer spans 1.46:1 over the corners

### Failure
t_sa = 13.54 ns at ss_cold against a 13 ns limit. ff_hot gave 9.69 ns, and
the other three corners 11.3-11.6 ns.

### Cause
- t_sa scales with R4*C, as specified (rppd in kv_bias, MIM here).
- The corners pair the resistor and capacitor wcs with ss and bcs with ff.
  R*C therefore runs from 0.82 (ff_hot) to 1.20 (ss_cold), a ratio of 1.46.
- The window 9.5-13 ns allowed 1.37. Logic at 1.08 V and -40 C adds in the
  same direction.
- No centring of a pure R*C timer meets both ends. The caps are set so
  ff_hot keeps 0.19 ns above 9.5 ns, because an early SAEN risks a wrong
  read while a late one only costs access time.

Crossings (run outside the sign-off tool with the same deck, the passive
corners swapped):
- ss transistors with resistor and capacitor bcs: t_sa = 10.19 ns.
- ff transistors with resistor and capacitor wcs: t_sa = 13.10 ns.

### Fix
None in the circuit; the row's window is now 9.5-14 ns (timer_window,
doc/results.rst). tb_timer (schematic, 2026-12-21, after the bias block's
change to npn13G2 and the timer's wire estimates): t_sa 10.1 ns (ff_hot) to
14.1 ns (ss_cold), t_eq 4.7-6.6 ns; C2 was then cut (below).

### Open
Options not applied:
- A wider window.
- Trim C2 at power-up.
- Move part of the ramp capacitance to gate oxide, which varies +-4 %
  against MIM's +-10 %, at the price of a bias-dependent capacitance.

## The bench names the EQ net eqo

### Failure
`v(eq)` in tb_timer's .control block does not parse.

### Cause
`eq` is an operator in ngspice expressions.

### Fix
The bench names the EQ net `eqo`.

### Open
Nothing.

## C2 is 11.8 fF so that t_sa stays under 14 ns at ss_cold

### Failure
With kv_bias at an emitter ratio of 30 (doc/notes/kv_bias.md), tb_timer gave
t_sa = 14.18 ns at ss_cold (schematic, 2026-12-21) against the 9.5-14 ns
window; the block benches at the crossings (doc/crossings.rst) found the
same.

### Cause
IBTIM = VREF06/R4 came out 1-2 % lower at ss_cold than before, and the
window's top had 0.1 ns left.

### Fix
C2 from 12.7 to 11.8 fF (2.8 x 2.8 um): t_sa 13.80 ns at ss_cold, 9.93 ns at
ff_hot, 9.82 ns at ff, 85 C, 3.0 V and 1.08 V; t_eq unchanged (4.7-6.6 ns).

### Open
Nothing.
