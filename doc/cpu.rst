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

The clean-clone CI run of 2026-12-21 started 16:50 UTC at commit 14b42b9,
on eight cores and an otherwise idle machine (sign-off running eight
simulations at once), timed by GNU ``time`` around ``.ci/run`` (user and
system time of every process of the run): 28.5 minutes of wall time,
166.3 core-minutes (9,884 s user, 96 s system). That is inside the ceiling
of 200 core-minutes and the goal of 180. On two cores the same work takes
about 83 minutes of CI's 120.

The CPU a run depends on what else the machine does. A whole run of
``signoff run signoff/kavrel.toml`` at commit 1cb8593 (the same decks but
an older timer), started 15:12 UTC while other simulations ran beside it,
used 184.4 core-minutes for that configuration alone; the same benches took
20-50 % more CPU a run than in the CI run above. The two clean-clone CI
runs of 10:02 and 11:06 UTC, on the channel before this day's changes of
the hold line, the equaliser and the timer, used 218.9 and 207.2
core-minutes.

Bench by bench, in the CI run of 16:50, from each run folder's command file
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
     - 112-143
     - 63.5
   * - pattern
     - 5: five corners
     - 1580 ns, 39.5 cycles
     - 388-436
     - 34.6
   * - read
     - 10: five corners at 10 uA and at 6 uA (weak_erased)
     - 730 ns, 18.25 cycles
     - 123-178
     - 25.3
   * - startup
     - 20: five corners, ramps of 1 us and 100 us, and VDDH or VDDL
       10 us first
     - 21-31 us and 120 us, quiet
     - 11-53
     - 7.6
   * - model
     - 5: five corners (block decks, the model in Icarus, a transistor
       read of 5 cycles)
     - -
     - 82-88
     - 7.1
   * - drift
     - 1: tt, four decks (calibration at each end of the range, the search
       at the other)
     - 300 ns twice, 365 ns twice
     - 370
     - 6.2
   * - clamp
     - 60: ss_cold and ff_hot, 30 mismatch samples each
     - operating point and 18 ns
     - 3-7
     - 5.1
   * - saturation
     - 2: tt, the calibration cell at 1.5 and at 1.0 uA
     - 340 ns
     - 61-65
     - 2.1
   * - tb_timer, tb_sa, noise, stability
     - 24
     - -
     - 7-18
     - 5.4
   * - flow
     - 1: ORFS to route, timing at two corners and three duty cycles, the
       gate-level read burst and power
     - -
     - 78
     - 1.3
   * - logic
     - 1: the logic bench and reset test in Icarus
     - -
     - 1
     - 0.0
   * - all benches
     - 159
     -
     -
     - 158.3

Besides: the planted faults (137 s of wall time: fault_timer_cap reruns
the model bench at the five corners, fault_sar_polarity the logic bench),
the four drawn leaves' configurations (15-40 s each), the layouts and the
project's tests.

Seconds a simulated cycle in that run (40 ns of the whole channel with its
logic in d_cosim, steps of at most 0.2 ns): read about 8, pattern about
10.4 (a column change at every read: two shifters and four switches more a
cycle), offset about 9.6.

Where the time goes
-------------------

- Switching, not idle time: at tt the read bench takes about 10 time points
  a nanosecond at each clock edge (the bridges' and kit cells' 100 ps edges,
  the shifters, the row driver, the timer and the latch), and few between
  them. A maximum step of 0.2 ns instead of 0.1 ns cut the CPU of the first
  210 ns by 16 % (74.1 to 62.0 s).
- The offset bench is 30 mismatch samples of 13.1 cycles each: the
  calibration (7 cycles) and a search of 6 reads from the first read after
  calibration (5 +- 1 uA to 0.03 uA).
- The read bench runs twice at each corner: the locked stretch row
  weak_erased reads again with a 6 uA erased cell.
- The startup bench's steps of at most 50 ns (20 ns before) halved the
  100 us ramp's run (123 to 56 s at tt) and moved the 1 us ramp's settling
  time by 0.03 us (3.93 to 3.96 us at fs_hot).
- Levers tried on the read bench at tt (both of its runs, 464 s of CPU as
  it stands, 2026-12-21): reltol 2e-3 411 s (-11.5 %), no maximum step
  440 s (-5 %), the KLU solver 468 s (+1 %), the 1526 one-femtofarad
  capacitors of the column models' unselected cells lumped into one a
  segment 472 s (no change, the same figures); trtol 7 none, since
  ngspice sets it back to 1 in a deck with XSPICE devices. None is taken: the first two
  trade the simulation's accuracy for time, and the 0.2 ns maximum step is
  part of the cure for runs that stopped with "timestep too small" as the
  timer's comparator switched (doc/notes/metastable_timestep.md). What is left is
  the benches' length: the offset search's 6 reads (5 would save about
  6 core-minutes at 0.06 uA of resolution), and the 30 samples, 32 reads
  and two read runs a corner that the specification's rows ask for.

Block benches
-------------

Run while designing (``signoff sim signoff/kavrel.toml BENCH --corner tt``),
and in CI only where a row uses them (tb_sa and tb_timer): tb_clamp about
10 s (two transients), tb_dac 4 s, tb_bias 6 s, tb_sa 15 s, tb_timer 17 s,
tb_colsw, tb_ls and tb_wldrv 2-3 s each. The drawn leaves' configurations
(signoff/kv_*.toml: DRC, LVS, extraction, their row at five corners, and the
planted faults of kv_clamp and kv_dac) take 15-40 s of wall time each.
