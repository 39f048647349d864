CPU time of the benches
=======================

A whole sign-off simulates the channel on transistors at five corners and
over 30 mismatch samples; this page holds what that costs in CPU time,
bench by bench, against CI's budget, and where the time goes.

The whole of CI (``.ci/run`` in a clean clone with an empty HOME: the
layouts, the project's tests, ``signoff run`` on the five configurations)
is held to 180 core-minutes, since a CI machine may have two cores and CI
stops at 120 minutes. One ngspice thread a run (``num_threads=1`` in every
configuration; before that ngspice took two threads a run and used 1.8 times
the CPU that the earlier tables of this page, read from wall times, showed:
doc/notes/ngspice_threads.md).

Measured
--------

The clean-clone CI run of 2026-12-21, started 07:32 UTC, on eight cores
(sign-off running eight simulations at once): 27.0 minutes (1622 s) of wall time;
207.0 (12,340 s user, 81 s system) core-minutes of CPU (user and system time of every process of the run,
from ``/usr/bin/time`` around ``.ci/run``): 27 core-minutes (15 %) over the budget of 180. On two cores the same
work takes about 104 minutes, under CI's 120. The run before it (07:00 UTC,
the same circuits and figures; the startup bench then simulated 20 us more)
used 196.6 core-minutes, and the run after it (08:01 UTC, the same decks
and figures) 187.1 (24.4 minutes of wall time): runs of the same decks
differ by about 5 %, so the whole of CI is 7-27 core-minutes over its
budget.

Bench by bench, from each run folder's first and last file (one single-thread
process on a core of its own, so wall time is CPU time), the whole-channel
benches with the sense core extracted:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - simulated a run
     - CPU a run (s)
     - CPU in all (min)
   * - read
     - 10: five corners at 10 uA and at 6 uA (weak_erased)
     - 730 ns, 18.25 cycles
     - 222-268
     - 41.2
   * - pattern
     - 5: five corners
     - 1580 ns, 39.5 cycles
     - 592-631
     - 50.8
   * - offset
     - 30: tt, mismatch samples 1-30
     - 525 ns, 13.1 cycles
     - 154-199
     - 86.4
   * - startup
     - 10: five corners, ramps of 1 us and 100 us
     - 21 us and 120 us, quiet
     - 30-138
     - 13.3
   * - clamp
     - 60: ss_cold and ff_hot, 30 mismatch samples each
     - operating point and 18 ns
     - 5-10
     - 7.9
   * - stability
     - 5: five corners, three AC analyses each
     - 1 Hz-1 GHz
     - 15-18
     - 1.4
   * - tb_sa, tb_timer
     - 12: five corners and ff, 85 C, 3.0 V, 1.08 V
     - the sense amplifier's 17 reads; the timer's reads
     - 16-24
     - 4.1
   * - all benches
     - 132
     -
     -
     - 205.1

Seconds a simulated cycle (40 ns of the whole channel with its logic in
d_cosim, steps of at most 0.2 ns): read 13.5, pattern 15.4 (a
column change at every read: two shifters and four switches more a cycle),
offset 13.2.

Where the time goes
-------------------

- Switching, not idle time: at tt the read bench takes about 10 time points
  a nanosecond at each clock edge (the bridges' and kit cells' 100 ps edges,
  the shifters, the row driver, the timer and the latch), and few between
  them. A maximum step of 0.2 ns instead of 0.1 ns cut the CPU of the first
  210 ns by 16 % (74.1 to 62.0 s); no maximum at all (2 ns) only 8 % more.
- The offset bench is 30 mismatch samples of 13.1 cycles each: the
  calibration (7 cycles) and a search of 6 reads from the first read after
  calibration (5 +- 1 uA to 0.03 uA).
- The read bench runs twice at each corner: the locked stretch row
  weak_erased reads again with a 6 uA erased cell.
- Over the budget by 27 core-minutes: the levers left are the
  pattern bench's cost a cycle, the offset search's length (5 steps would
  save about 6 core-minutes at 0.06 uA of resolution) and the benches' own
  devices (the DOUT flip-flop, input buffers and row driver are about an
  eighth of the devices evaluated).

Block benches
-------------

Run while designing (``signoff sim signoff/kavrel.toml BENCH --corner tt``),
and in CI only where a row uses them (tb_sa and tb_timer): tb_clamp about
10 s (two transients), tb_dac 4 s, tb_bias 6 s, tb_sa 15 s, tb_timer 17 s,
tb_colsw, tb_ls and tb_wldrv 2-3 s each. The drawn leaves' configurations
(signoff/kv_*.toml: DRC, LVS, extraction, their row at five corners, and the
planted faults of kv_clamp and kv_dac) take 15-40 s of wall time each.
