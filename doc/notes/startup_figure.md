# Start-up: a figure that can fail, timed from both supplies in range

The startup bench ramps both supplies from 0 V and times the VDDH current,
VREF06 and VCLAMP into a 1 % band around their values 20 us after the later
ramp. Three faults were met in making that figure able to fail.

## A bias that never starts printed 0 us

### Failure
The startup row (startup.settle_us, at most 10 us) could not fail. A
waveform that was already within 1 % of its own last value at the ramp's
end gave 0 us, and a bias left in its zero state is exactly that: nA from
VDDH and VREF06 within mV of 0 V, flat from the ramp on. The 100 us ramps
printed 0 us at every corner, which was right for the working channel, but a
dead bias would have printed the same.

### Cause
The figure compared each waveform with its own final value only, so nothing
in it told the working state from the zero state.

### Fix
- `startup_figures` (benches/figures.py) raises, and figures.py exits 1, when
  a signal ends inside its zero state (VDDH current under 20 uA, VREF06 or
  VCLAMP under 0.3 V) or lies inside its 1 % band from the run's first
  point, when both supplies are still at 0 V. Every startup row of that run
  then fails for want of its figure.
- Rows of the project's own hold the final values at every run: VREF06
  0.58-0.62 V (the bias block's budget) and the VDDH current at least 20 uA.
- The settle time is counted from the supplies reaching their range, no
  longer from the ramp's end, and interpolates the instant the signal
  enters its band.
- tests/test_figures.py holds known answers (exponential settling from below
  and above, a kick after settling, a 3.0 V corner, either supply first), a
  flat waveform and a zero state that must fail, and missing or garbled
  input.

### Open
Nothing.

## With VDDH first, the VDDH current waits for VDDL

### Failure
Timed from VDDH at 3.0 V, the run with VDDH 10 us ahead of VDDL
(`vddl_delay_us = 10`, 1 us ramps, tt, extracted core) gave 10.13 us,
over the 10 us limit, although VREF06 and VCLAMP had settled 3.1 us after
VDDH reached 3.0 V.

### Cause
Without VDDL the level shifters have no input, and their outputs, the
column selects, the DAC's steering and EQ sit at undefined levels between
0.6 and 1.3 V. WLCAL is high, so the calibration cell draws its 5 uA from
the hold line. VDDH drew 77.2 uA at tt instead of 72.4 uA until VDDL came up, so
the VDDH current could not reach its final value before then.

### Fix
Start-up is timed from the later of VDDH at 3.0 V and VDDL at 1.08 V, the
bottoms of their ranges: the datasheet holds RST_N low until both supplies
are up and the start-up time has passed. With VDDH first the channel returns to its reset state 0.09-0.15
us after VDDL reaches 1.08 V (tt, ss_cold, ff_hot). With the supplies ramped
together this is VDDH's crossing at tt, ff_hot and fs_hot, both crossings at
ss_cold (the ramp's end), and VDDL's at sf_cold (the ramp's end, 0.17 us
after VDDH's). The bench prints both crossings (`vddh_low_us`,
`vddl_low_us`).

### Open
None: VDDH first overstresses kv_timer's low-voltage devices and is not an
allowed sequence (datasheet, Power-up and reset).

## A minus sign after '?' in a .param kept VDDH at 0 V

### Failure
With VDDL first, VDDH never rose: its start was written
`{vddl_delay_us < 0 ? -vddl_delay_us : 0}`.

### Cause
ngspice's parameter parser misreads a unary minus right after the '?' of a
conditional expression.

### Fix
`abs(vddl_delay_us)` in its place, with a comment beside it in the deck.
`max(0, -vddl_delay_us)` works in ngspice too, but the sign-off tool
refused it ("the deck of bench startup never uses {vddl_delay_us}"), and
takes an expression that begins with the name.

### Open
Nothing.
