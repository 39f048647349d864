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

**Later.** The whole sign-off run with those options still lost two of
its 60 runs the same way: offset sample 14 at 175 ns ("trouble with" the
bias block's pnpMPA, in the calibration) and the pattern run at ff_hot at
1.06 us, 10.1 ns after a strobe, as the timer's comparator B fired SAEN
(its NOR output overshooting VDDL by 5 mV), with "cause unrecorded".
Rerun alone: the offset sample passed with gmin 1e-11 and with rshunt
1e12 (which had already been added); the pattern run failed with itl4 100,
and with gmin 1e-11 (now at 1.30 us, the same instant of a later read),
and passed with gmin 1e-10. The options are now gear, abstol 1e-11, vntol
1e-5, rshunt 1e12 and gmin 1e-10. The two places where the solver struggles,
the pnpMPA's base-resistance model (its IRB of 1e-15 A) and the timer's
switch logic, remain, and a run of CI that stops there fails rather than
passes.
