# Timestep too small at a metastable sense amplifier

**Failure.** An offset-search step (mismatch sample 2, cell current at the
trip point) stopped with "Timestep too small" 11.6 ns after the strobe, with
ngspice's default tolerances and gear integration. Switched to trapezoidal
integration, two of the five pattern runs (tt at 1.58 us, ff_hot at 340 ns
in the bias block's pnpMPA) stopped the same way.

**Cause.** The bisection drives the StrongARM to its balance point by
design, where it regenerates slowly; gear at the default reltol could not
follow it, and trapezoidal integration, faster elsewhere, is less robust
over 1.6 us of the channel.

**Tried.** The failing offset step ran with gear at reltol 1e-4 (30 s), gear
at reltol 3e-4 (23 s), gear with abstol 1e-11 and vntol 1e-5 (19 s), and
trapezoidal (17 s). On 250 ns of the read bench: gear at reltol 1e-4 141 s,
gear with abstol 1e-11 and vntol 1e-5 79 s, trapezoidal 67 s. The two failed
pattern runs ran through with gear, abstol 1e-11 and vntol 1e-5 (9.5-10 min
each, eight runs sharing eight cores), with the same figures as
trapezoidal at reltol 3e-4 (errors 0; 88.5 and 100.1 uA).

**Fix.** Every bench runs with gear, abstol 1e-11 and vntol 1e-5
(signoff/kavrel.toml [spice]): absolute tolerances of 10 pA and 10 uV, a
hundredth of the smallest current and voltage a figure resolves.
