CPU time of the benches
=======================

Measured in the whole sign-off run that ended 2026-12-21 00:00 UTC
(``make check``, that is ``signoff run signoff/kavrel.toml``; schematic
netlists; one ngspice thread a run, eight runs at once on eight cores of an
AMD EPYC), from each run folder's first and last file: wall time of a
single-threaded process on a core of its own, so CPU time. The sign-off's
spec check took 25.1 minutes of wall time (1507 s) and the runs 192
CPU-minutes in all, against the budget of 200 core-minutes (25 minutes on
eight cores; on two cores 96 minutes, under CI's 120-minute stop). The
budget has 8 core-minutes left for the benches still to come (model, logic,
extracted core): they need either the whole-channel benches made cheaper or
short benches of their own.

The clean-clone CI run of the same sources (``.ci/run`` with an empty HOME,
2026-12-21, started 00:20 UTC) took 27.7 minutes of wall time on eight
cores, the project's tests and the whole sign-off included.

The whole-channel benches step at most 0.1 ns (they stepped at most 0.5 ns
before; doc/notes/metastable_timestep.md). That raised their CPU by 40 %
over the run before (137 CPU-minutes with the 0.5 ns step).

Seconds a simulated cycle (40 ns of the whole channel with its logic in
d_cosim: 364 MOS instances in the read bench, 284 of them in kavrel_core,
20 in the two column slices, 60 in the bench's input buffers, DOUT's
flip-flop and the array's row driver; and the 96 selected-row cells of
the bench's array): 13 in the read bench, 13.4 in the pattern bench, 13.2 in
the offset bench (its operating point and search included).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - simulated a run
     - CPU a run (s)
     - CPU in all (min)
   * - read
     - 10: five corners at 10 uA and at 6 uA (weak_erased)
     - 610 ns, 15.3 cycles
     - 175-206 (tt 201, ss_cold 199, ff_hot 206, sf_cold 199, fs_hot 205;
       at 6 uA 175-183)
     - 31.9
   * - pattern
     - 5: five corners
     - 1580 ns, 39.5 cycles
     - 505-537 (tt 529, ss_cold 505, ff_hot 537, sf_cold 513, fs_hot 516)
     - 43.3
   * - offset
     - 30: tt, mismatch samples 1-30
     - 645 ns, 16.1 cycles
     - 181-234
     - 106.0
   * - startup
     - 10: five corners, ramps of 1 us and 100 us
     - 41 us and 140 us, quiet
     - 32-39 (1 us ramp), 86-102 (100 us ramp)
     - 10.8
   * - stability
     - 5: five corners, two AC analyses each
     - 1 Hz-1 GHz
     - 3-4
     - 0.3
   * - all
     - 60
     -
     -
     - 192.3

Earlier measurements that set the benches' form
-----------------------------------------------

- 250 ns of the read bench (tt), one run alone: gear at reltol 1e-4 141 s;
  gear at the default reltol 85 s; gear with abstol 1e-11 and vntol 1e-5
  79 s; trapezoidal 67 s (doc/notes/metastable_timestep.md).
- The same 250 ns with the array's 1,536 cells all written as behavioural
  sources: 71 s; with the cells of unselected rows as their capacitance
  alone (96 sources): about 34 s. A cell's behavioural source cost about
  2 us of CPU a Newton iteration, half of the whole run.
- The first read bench (16 cycles, 404 PSP devices, all cells as sources,
  gear at reltol 1e-4) took 5.7 CPU-minutes a run, 21 s a cycle.
- The offset bench as first planned (a Python driver starting ngspice for
  each bisection step, two cycles a step) took 7.5 minutes a sample; it
  now searches within one run (one cycle a step).

Block benches (``signoff sim signoff/kavrel.toml BENCH --corner tt``, one
run; user CPU with the tool's own start): tb_ls 2.1 s, tb_wldrv 3.1 s,
tb_colsw 2.6 s (2026-12-20); tb_dac 3.7 s, tb_bias 6.8 s (npn13G2),
tb_timer 18.2 s, tb_sa 16.6 s, tb_clamp 4.2 s (2026-12-21, with the last
wire estimates). None runs in CI.
