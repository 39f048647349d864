# Whole-channel runs step finely while the sense latch decides, so that no Newton step spans its decision

## Failure
Whole-channel runs stopped with "Timestep too small" at random, a few of
every sixty: first an offset-search step at the trip point (gear, ngspice's
default tolerances), then, whatever the options, runs of the read, pattern
and offset benches at the instant a timer event fired (SAEN, once EQ),
mostly with "trouble with xcore.xbias.xq1:pnpmpa_mod-instance", otherwise
with "cause unrecorded". Which runs failed changed with every change of
options or circuit.

After the bias block's change to npn13G2 (below), the next whole run
(2026-12-20) stopped 1 run of 60: the read bench at fs_hot, at 421.9 ns,
"cause unrecorded", as the timer's comparator B switched (SAEN, 11.9 ns
after the strobe at 410 ns). The deck fails at the same instant each time it
is run. Its last steps were 0.5 ns long, the bench's largest, while the
comparator's output fell 0.5 V in 1.5 ns; after that accepted point Newton
failed at every step down to 5e-21 s. ngspice names no node when Newton
fails on a NaN or on a device's own non-convergence flag, so the device was
not found. The same deck with steps of at most 0.2 ns or 0.1 ns, without
gmin 1e-10, or with reltol 1e-4 each ran to the end; with trtol 1 it failed
at the same instant (ngspice sets trtol 1 itself when a deck has XSPICE
devices, so this changed nothing).

Later (2026-12-21), with one thread a run, steps of at most 0.2 ns and the
sense core extracted, the pattern bench at ff_hot stopped at 1300.44 ns,
"cause unrecorded", as the timer's comparator B switched (its output b at
0.51 V, SAEN about to rise): the failure of 2026-12-20 at another instant.
The same deck ran to the end with steps of at most 0.1 ns, and also with
ngspice's default gmin (1e-12 S) instead of 1e-10 S at 0.2 ns.

## Cause
The kit's pnpMPA model modulates its base resistance with IRB = 1e-15 A;
with a base current near 0.4 uA the modulation runs at its singular end, and
any kick through the bias block's supply-side mirrors (the timer's and sense
amplifier's events reach it through the outputs' cascodes) can leave Newton
unable to converge. Evidence: offset sample 2 (tt) failed at 342 ns in 82 s
of CPU every time; with the bias block's three pnpMPA replaced by an
identical copy of the model, it failed at the same instant; with the copy
less IRB and RBM, it ran to the end (offset_trimmed_ua 0.016).

The later stops, with npn13G2, came as the timer's comparator B switched
over steps of 0.2-0.5 ns with a gmin of 1e-10 S; no device was named.

## Fix
Tried first, without a cure: gear with reltol 1e-4, 3e-4; abstol 1e-11 with
vntol 1e-5 (5 of 60 runs failed in a whole run); the same with rshunt 1e12
(2 of 60); with gmin 1e-10 added (5 of 60); trapezoidal integration with
rshunt and gmin (4 of 60, and it rang on the DAC bench's source currents:
dnl 10 LSB, half_ua of the wrong sign, where gear gives 0.0014 LSB); itl4
100; wire estimates on the sense amplifier's, timer's, DAC's and clamp's
internal nets (still 5 of 60). vntol 1e-5 itself failed a run that the
default passed.

First part: kv_bias uses npn13G2, diode-connected, with self-heating off
(doc/notes/kv_bias_pnp_model.md). The options were gear with ngspice's
default tolerances, rshunt 1e12 and gmin 1e-10 (signoff/kavrel.toml).

Second part: the read, pattern and offset benches stepped at most 0.1 ns, so
the timer's comparators and the sense amplifier switch over ten steps or
more. The whole run after it (2026-12-21 00:00 UTC) ran all 60 runs to the
end, SIGNOFF OPEN; it cost 40 % more CPU (doc/cpu.rst). Thirty new decks
(the offset bench with mismatch seed 2, `signoff sim signoff/kavrel.toml
offset --corner tt --samples 30 --seed 2`) also all ran to the end: 90 runs
without a stop, where the rate before was about 5 in 60.

Third part: the gmin of 1e-10 S, added among the first attempts, had not
cured the pnp's stops either; the benches now use ngspice's default gmin and
steps of at most 0.2 ns.

## Later stops (2026-12-21)
Two more stops on 2026-12-21, in a whole run of the configuration before the
timer's change (commit 1cb8593): offset sample 26 at 422.19 ns, "cause
unrecorded", as comparator B switched (ob at 0.38 V, b at 0.54 V, SAEN
starting), the same at 40 Newton iterations a step (itl4 40) as at 10; and
the startup bench at sf_cold with VDDH 10 us first, at 10.72 us, while VDDL
came up through 0.78 V, where ngspice reported DOUT's node as NaN in the
failing iterations (set ngdebug). Each stop repeats at its instant, and any
change of step, tolerance or integration method moved the run past it
(reltol 1e-4, trapezoidal, steps of 10 ns, gmin 1e-10, abstol 1e-14, no
rshunt, maxord 1 each ran the startup deck to its end). A DC sweep of the
kit's buf_4 driving DOUT, and of its output devices across zero drain
voltage, gave no NaN. After the timer's change the same 30 offset samples
and the 20 startup runs all ran to the end.

## The cause (2026-12-21, evening)
The clean-clone CI run at commit 07947b2 stopped three runs: the model
bench's transistor read at fs_hot at 302.30 ns, and the startup bench at
sf_cold twice (100 us ramps at 72.56 us, VDDL 0.78 V; VDDH 10 us first at
10.70 us). The model bench's deck stopped at the same instant when run
again with the installed ngspice-45 and with a build of the same version
whose only changes print, for each Newton iteration of a chosen time
window, the largest node value and the largest update, and names the first
device instance whose load is not a finite number. That build is a
diagnostic run here, not part of the project. What it showed:

- The accepted point at 302.30 ns is clean. SAEN rises at 302.2 ns; the
  next step, 0.176 ns long, spans the timer's last gates, SAEN and the
  sense latch's decision. Newton's iterates run away: updates of 0.5 V on
  the timer's node gd, then 1.1 and 2.2 V on the SAEN gate's and the
  sample switch's nodes, the latch's node PA at -3.2 V (iteration 5), XB at
  10.8 kV (6), the VDDL source's current at 2.5e37 A (7), NaN (8).
- The kit's PSP103 MOSFETs are OSDI devices with no voltage limiting (the
  Verilog-A source calls no $limit), so nothing holds an iterate near the
  last solution, as SPICE's own MOSFET models do.
- After the failed step ngspice cuts the step by 8 and iterates again from
  the last iterate, not from the last accepted point; the OSDI devices and
  the behavioural sources read that iterate, so from the first NaN every
  retry begins in NaN, down to a step of 2.5e-22 s. This is why each stop
  repeats at its instant and the device that ngspice names ("trouble
  with ...") is one that read the NaN, not its cause.

So a stop needs a Newton step long against the latch's regeneration time
(tens of picoseconds) at the instant of a decision, and bad luck in the
iterates. Counting the steps whose iterates passed 50 V (near misses, each
of which recovered) on the read bench's decks of that CI run, with the
diagnostic build (its CPU, on a machine that ran other simulations beside):

| steps at most | solver | runs | near misses | CPU a run |
|---|---|---|---|---|
| 0.2 ns | Sparse | 5 (tt, fs_hot, ff_hot, ss_cold, sf_cold at 6 uA) | 3 | 269-307 s |
| 0.15 ns | Sparse | 3 (tt, fs_hot, ff_hot) | 3 | 287-296 s |
| 0.1 ns | Sparse | 3 (the same) | 0 | 318-334 s |
| 0.2 ns | KLU | 2 (tt, ff_hot) | 3 | 180-181 s |
| 0.1 ns | KLU | 2 (tt, ff_hot) | 0 | 203-221 s |

Each near miss was at a step of 0.14-0.19 ns across the latch, the SR latch,
DOUT's buffer or the bench's DOUT flip-flop. The transient tolerance set by
`xtrtol` (3 or 7 instead of the 1 that ngspice sets for decks with XSPICE
devices) was tried at 0.1 ns steps: 7 took 25 % less CPU and 3 the same,
and both left near misses (2 and 3 in three runs each); it was not taken.
KLU gave the same read figures as Sparse at tt to the last printed digit
(access 12.5005 ns, VBL 0.573801-0.59979 V) and within 0.06 % at ff_hot.

## Fix (2026-12-21, evening)
First, the whole-channel benches stepped at most 0.1 ns with the KLU
solver. The clean-clone CI run of that configuration (commit 8935d61) had no
"timestep too small" anywhere, but KLU stopped two decks of its own: the
noise bench (ngspice has no .noise with KLU) and the model bench's latch
deck at ff_hot ("singular matrix"); and the installed ngspice's KLU did not
pay for the finer steps as the diagnostic build's had (the read bench
327-354 s a run against 245 s before; the whole CI 224 core-minutes).

Then, in place of it, Sparse again and a step guard
(benches/cells/step_guard.spice): a zero-volt source whose corners are
breakpoints every 0.2 ns from 9.8 to 14.4 ns after each CLK rise, the
window in which SAEN rises at every corner and crossing and the latches
decide. After each breakpoint ngspice steps a tenth of the distance to the
next and then at most doubles, so steps there stay under about 0.1 ns, and
0.2 ns elsewhere. On the read bench's decks of the CI run at 07947b2
(diagnostic build): no near miss in 4 runs (tt, fs_hot, ff_hot, ss_cold; 3
near misses in those without it), 282-287 s a run against 269-289 s, and
figures within 0.1 % (access 12.515 against 12.501 ns at tt, VBL within
0.01 mV). The read, pattern, offset, saturation, drift and verify benches
and the model bench's transistor read include it.

With the guard holding the decision to fine steps, the read and pattern
benches take SPICE's own truncation-error tolerance (`set xtrtol=7` in the
deck; ngspice otherwise takes trtol 1 in a deck with XSPICE devices): 108-112
s a read run instead of 282-287 s, no near miss in the same 4 runs, and
read figures within 0.09 ns (0.7 %) and 0.3 mV of trtol 1. The searches
that resolve 16 nA keep trtol 1: on offset sample 4 trtol 7 moved the trip
from 4.891 to 4.953 uA (trtol 1 gave 4.891 both at 0.1 ns steps and with
the guard), so the offset, drift, verify and saturation benches and the
model bench do not take it.

## Open
The startup bench needs a guard of its own. Its near misses come while VDDL
rises and the channel's latches (level shifters, the sense latch, the SR
latch) resolve at a low supply, at steps of 0.8-40 ns. Over the 20 startup
decks of the same CI run (diagnostic build): 54 near misses with Sparse, 51
with KLU, 12 with KLU and a step guard, a zero-volt pulse source whose
corners are breakpoints while VDDL passes 40-85 % of its final value, one
period 10 ns (1 us ramps) or 50 ns (100 us ramps), so that steps there stay
under a tenth of a period; 13 of the 51 were in the 100 us ramp at sf_cold,
where the guard left 2. Steps of at most 5 ns over the whole of that deck
instead left 1 at five times the CPU. Every near miss on a 100 us ramp came
at 51-76 % of VDDL's ramp, on a 1 us ramp at 25-79 %, and one (VDDH first)
before VDDL's ramp. The CI run
at 8935d61, with the guard over 30-90 %, ran all 20 decks to the end, but
the 100 us decks took 220-262 s each. The bench now has the guard over
20-90 % on 1 us ramps and 45-85 % on 100 us ramps (benches/startup.sp).
Every deck is deterministic, so a clean run repeats; a change of circuit or
options re-deals the iterates, and a stop can come back, most likely in a
startup deck. Not proven gone (pending: sim_robustness).
