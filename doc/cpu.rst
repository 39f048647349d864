CPU time of the benches
=======================

Measured in the whole sign-off run of 2026-12-20 (``make check``, that is
``signoff run signoff/kavrel.toml``; schematic netlists; one ngspice thread a
run, eight runs at once on eight cores of an AMD EPYC), from each run
folder's first and last file: wall time of a single-threaded process on a
core of its own, so CPU time. The whole run took 18.0 minutes of wall time
and 136.8 CPU-minutes (``time``, user), against the budget of 200
core-minutes (25 minutes on eight cores; on two cores 68 minutes, under
CI's 120-minute stop).

Seconds a simulated cycle (40 ns of the whole channel, its logic in
d_cosim, 362 PSP devices and the 96 selected-row cells of the bench's
array): 8.2 in the read bench, 9.9 in the pattern bench, 9.8 in the offset
bench (its operating point and search included).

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
     - 110-138 (tt 131, ss_cold 129, ff_hot 138, sf_cold 132, fs_hot 125;
       at 6 uA 110-126)
     - 20.9
   * - pattern
     - 5: five corners
     - 1580 ns, 39.5 cycles
     - 270-423 (tt 378, ss_cold 377, sf_cold 423, fs_hot 407; ff_hot 270,
       stopped early: see below)
     - 30.9
   * - offset
     - 30: tt, mismatch samples 1-30
     - 645 ns, 16.1 cycles
     - 139-171 (sample 14 stopped early, 55)
     - 76.6
   * - startup
     - 10: five corners, ramps of 1 us and 100 us
     - 41 us and 140 us, quiet
     - 28-36 (1 us ramp), 66-102 (100 us ramp)
     - 9.8
   * - stability
     - 5: five corners, two AC analyses each
     - 1 Hz-1 GHz
     - 3
     - 0.3
   * - all
     - 60
     -
     -
     - 138.5

Two runs of this measurement stopped early with "Timestep too small"
(pattern at ff_hot, offset sample 14), so the full run is a few minutes
longer than this table: with those two at their neighbours' times, about
148 CPU-minutes.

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
tb_colsw 2.6 s, tb_dac 5.0 s, tb_bias 5.5 s, tb_timer 15.6 s, tb_sa 21 s;
tb_clamp about 10 s. None runs in CI.
