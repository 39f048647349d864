CPU time of the benches
=======================

A whole sign-off simulates the channel on transistors at five corners and
over 30 mismatch samples; this page holds what that costs in CPU time,
bench by bench, against CI's budget, and where the time goes.

The whole of CI (``.ci/run`` in a clean clone with an empty HOME: the
layouts, the project's tests, ``signoff run`` on the five configurations)
is held to 200 core-minutes, with a goal of 180, since a CI machine may
have two cores and CI stops at 120 minutes. One ngspice thread a run (``num_threads=1`` in every
configuration; before that ngspice took two threads a run and used 1.8 times
the CPU that the earlier tables of this page, read from wall times, showed:
doc/notes/ngspice_threads.md).

Measured
--------

The clean-clone CI run of 2026-12-21 started 22:12 UTC at commit d87d644,
on eight cores and an otherwise idle machine (sign-off running eight
simulations at once), timed by GNU ``time`` around ``.ci/run`` (user and
system time of every process of the run): 24.6 minutes of wall time,
156.1 core-minutes (9,275 s user, 91 s system). That is inside the ceiling
of 200 core-minutes and the goal of 180. On two cores the same work takes
about 78 minutes of CI's 120.

The same decks (only signoff/pending differed) took 135.8 core-minutes in
21.3 minutes in the clean-clone CI run at b42d41f (21:50 UTC): the CPU a
run varies by 15-25 % from one run to the next on this machine. Earlier
runs, for scale: at 14b42b9 (16:50 UTC, before the verify reads) 166.3
core-minutes; at bf83dfe (20:57 UTC, the verify trips still derived from
one search a corner) 114.9 and, with its records, at a314cd8 124.7; at
8935d61 (20:11 UTC, steps of at most 0.1 ns everywhere in the
whole-channel benches with the KLU solver; two of its decks failed under
KLU) 224.5, with other simulations beside it.

Bench by bench, in the CI run of 22:12, from each run folder's command file
to its last file (one single-thread process on a core of its own, so wall
time is CPU time), the whole-channel benches with the sense core extracted:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - simulated a run
     - CPU a run (s)
     - CPU in all (min)
   * - offset
     - 30: tt, mismatch samples 1-30
     - 525 ns, 13.1 cycles
     - 86-113
     - 48.5
   * - verify
     - 5: five corners, three decks each (a calibration and a trip search
       over 5, 2.5 and 7.5 uA with MODE 00, 01, 10) and kv_dac's DC deck
     - 525 ns three times
     - 289-315
     - 24.8
   * - read
     - 10: five corners at 10 uA and at 6 uA (weak_erased)
     - 970 ns, 24.25 cycles (the verify reads included)
     - 103-150
     - 20.5
   * - pattern
     - 5: five corners
     - 1580 ns, 39.5 cycles
     - 183-222
     - 16.8
   * - startup
     - 20: five corners, ramps of 1 us and 100 us, and VDDH or VDDL 10 us
       first
     - 21-31 us and 120 us, quiet
     - 17-132
     - 15.1
   * - model
     - 5: five corners (block decks, the model in Icarus, a transistor
       read of 351 ns, 8.5 cycles)
     - -
     - 87-102
     - 8.0
   * - drift
     - 1: tt, four decks (calibration at each end of the range, the
       search at the other)
     - 300 ns twice, 365 ns twice
     - 262
     - 4.4
   * - clamp
     - 60: ss_cold and ff_hot, 30 mismatch samples each
     - operating point and 18 ns
     - 3-5
     - 3.5
   * - saturation
     - 2: tt, the calibration cell at 1.5 and at 1.0 uA
     - 340 ns
     - 54-58
     - 1.9
   * - tb_timer, tb_sa, noise, stability, tb_margin
     - 59
     - -
     - 0.6-11
     - 4.0
   * - flow
     - 1: ORFS to route, timing at two corners and three duty cycles, the
       gate-level read burst and power
     - -
     - 63
     - 1.0
   * - logic
     - 1: the logic bench and reset test in Icarus
     - -
     - 1
     - 0.0
   * - all benches
     - 199
     -
     -
     - 148.4

Besides: the planted faults (218 s of wall time: fault_timer_cap reruns
the model bench at the five corners, fault_sar_polarity the logic bench,
fault_margin_crossed tb_margin), the four drawn leaves' configurations
(15-40 s each), the layouts and the project's tests.

Where the time goes
-------------------

- Switching, not idle time: at tt the read bench takes most of its time
  points at each clock edge (the bridges' and kit cells' 100 ps edges,
  the shifters, the row driver, the timer and the latch), and few between
  them.
- Steps: at most 0.2 ns, and under about 0.1 ns from 9.8 to 14.4 ns after
  each CLK rise, where SAEN rises and the latches decide
  (``benches/cells/step_guard.spice``; a step across the decision could
  stop a run, doc/notes/metastable_timestep.md). The guard cost the read
  bench about 3 % at ngspice's trtol of 1. Steps of at most 0.1 ns
  throughout instead took the read bench 327-354 s a run in the CI run at
  8935d61.
- Truncation error: the read and pattern benches take SPICE's own trtol of
  7 (``set xtrtol=7``; ngspice takes 1 in a deck with XSPICE devices), 60 %
  less CPU a read run with the read figures within 0.09 ns and 0.3 mV; the
  offset, drift, verify and saturation searches and the model bench keep 1,
  since trtol 7 moved an offset sample's trip by 0.06 uA.
- The offset bench is 30 mismatch samples of 13.1 cycles each: the
  calibration (7 cycles) and a search of 6 reads from the first read after
  calibration (5 +- 1 uA to 0.03 uA).
- The read bench runs twice at each corner: the locked stretch row
  weak_erased reads again with a 6 uA erased cell.
- The verify bench searches three trips a corner (read, program-verify,
  erase-verify), each after its own calibration: 15 decks of 525 ns, where
  one a corner gave the read trip and the verify trips were derived from
  the DC margin (doc/notes/verify_trip_direct.md).
- The startup bench steps at most 50 ns, and finely while VDDL passes the
  levels where the channel's latches resolve (a guard of its own: 20-90 %
  of VDDL on 1 us ramps, 45-85 % on 100 us ramps); its 100 us ramps took
  87-94 s a run with the guard in the run at bf83dfe, 118-132 s in the run
  at d87d644.
- Levers tried on the read bench at tt earlier (both of its runs, 464 s of
  CPU, 2026-12-21): reltol 2e-3 411 s (-11.5 %), no maximum step 440 s
  (-5 %), the KLU solver 468 s (+1 %), the 1526 one-femtofarad capacitors
  of the column models' unselected cells lumped into one a segment 472 s
  (no change, the same figures). None is taken: the first two trade the
  simulation's accuracy for time; KLU also stops the noise bench (no .noise
  with KLU) and one of the model bench's decks ("singular matrix").

Block benches
-------------

Run while designing (``signoff sim signoff/kavrel.toml BENCH --corner tt``),
and in CI only where a row uses them (tb_sa and tb_timer): tb_clamp about
10 s (two transients), tb_dac 4 s, tb_bias 6 s, tb_sa 15 s, tb_timer 17 s,
tb_colsw, tb_ls and tb_wldrv 2-3 s each. The drawn leaves' configurations
(signoff/kv_*.toml: DRC, LVS, extraction, their row at five corners, and the
planted faults of kv_clamp and kv_dac) take 15-40 s of wall time each.
