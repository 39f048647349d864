Block benches at the crossings
==============================

The channel's specification allows its process, passive, supply and
temperature corners to combine beyond the five corners that sign-off runs.
This page holds each leaf's block bench at those crossings: slow and cold,
fast and hot at low supplies, and passives against transistors; the
figures, the budget they are held to, and what was mended where a block
missed.

Each leaf's block bench was run once, outside CI, on 2026-12-21, at the
crossings that the specification's ranges allow beyond its five corners. No
mismatch (one run, seed 1); one ngspice thread a run. kv_clamp, kv_ref, kv_sa
and kv_dac are their extracted layouts (capacitance, from build/layout/*.gds
as ``make layout`` builds it from layout/*.tcl of commit 5a14c15); every other
leaf is its schematic. Each block's design budget stands beside its figures
in the table of results.

.. list-table:: The crossings
   :header-rows: 1

   * - id
     - transistors
     - resistors, capacitors, bipolars
     - VDDH, VDDL
     - temperature
   * - A (slow, cold; the locked ss_cold)
     - ss
     - wcs
     - 3.0 V, 1.08 V
     - -40 C
   * - B (fast, hot, low supplies)
     - ff
     - bcs
     - 3.0 V, 1.08 V
     - 85 C
   * - C1, C2 (passives against transistors)
     - ss
     - bcs
     - 3.3 V, 1.2 V
     - -40 C, 85 C
   * - C3, C4 (passives against transistors)
     - ff
     - wcs
     - 3.3 V, 1.2 V
     - -40 C, 85 C

How they were run
-----------------

Two runs at a time, each ``-j 1``, each into its own folder
``--out build/runs/crossings_X_BENCH``:

- A: ``signoff sim signoff/kavrel.toml BENCH --corner ss_cold``; the drawn
  leaves' benches with ``signoff/kv_NAME.toml`` in place of kavrel.toml.
- B: ``signoff sim signoff/kavrel.toml BENCH --corner ff_hot --at vdd=3.0
  --at vddl=1.08`` (drawn leaves: ``signoff/kv_NAME.toml``). tb_bias, tb_dac,
  tb_ref, tb_dac_dnl and tb_clamp_level take ``--at vdd=3.0`` alone: they
  never use vddl, and ``signoff sim`` refuses an ``--at`` on a parameter that
  the deck does not use.
- C: the locked configurations have no such corners, so a scratch
  configuration (not kept) copies signoff/kavrel.toml's [library], [[cell]],
  [spice] and block [[bench]] entries, or for a drawn leaf its
  signoff/kv_NAME.toml's, and adds these corners; ``signoff sim CONFIG BENCH
  --corner ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 1``.

.. code-block:: toml

   [[corner]]
   name = "ss_bcs_cold"      # ss_bcs_hot: temp = 85
   process = "ss"
   vdd = 3.3
   temp = -40
   res = "bcs"
   cap = "bcs"
   hbt = "bcs"
   params = {vddl = 1.2}

   [[corner]]
   name = "ff_wcs_cold"      # ff_wcs_hot: temp = 85
   process = "ff"
   vdd = 3.3
   temp = -40
   res = "wcs"
   cap = "wcs"
   hbt = "wcs"
   params = {vddl = 1.2}

kv_bias is the version in the work tree at the time of the runs, not yet
committed (rppd 1 um wide: R1 217.9 um, R3 1015 um, R4 1165 um); tb_timer,
which includes it, was run with the same version and, as a check at A and B,
with kv_bias of commit 5a14c15 (R4 585.5 um at 0.5 um wide) through a scratch
configuration whose [[cell]] points at that file.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 10 5 45 25 15

   * - block (bench, netlist)
     - crossing
     - figures
     - budget
     - verdict
   * - kv_bias (tb_bias, schematic)
     - A
     - VREF06 0.5996 V; settle 3.38 us; IB 1.84 uA; IDD 15.9 uA
     - VREF06 0.58-0.62 V; settle <= 10 us; <= 25 uA
     - met
   * -
     - B
     - 0.5966 V; 3.94 us; 2.19 uA; 18.9 uA
     -
     - met
   * -
     - C1
     - 0.5968 V; 2.69 us; 2.24 uA; 19.4 uA
     -
     - met
   * -
     - C2
     - 0.5968 V; 3.92 us; 2.19 uA; 19.0 uA
     -
     - met
   * -
     - C3
     - 0.6023 V; 2.33 us; 1.85 uA; 16.2 uA
     -
     - met
   * -
     - C4
     - 0.6041 V; 3.59 us; 1.81 uA; 15.8 uA
     -
     - met
   * - kv_ls (tb_ls, schematic)
     - A
     - worst delay 1.02 ns; 85 fC a transition
     - <= 1.5 ns; <= 150 fC
     - met
   * -
     - B
     - 0.83 ns; 81 fC
     -
     - met
   * -
     - C1
     - 0.76 ns; 86 fC
     -
     - met
   * -
     - C2
     - 1.03 ns; 87 fC
     -
     - met
   * -
     - C3
     - 0.50 ns; 86 fC
     -
     - met
   * -
     - C4
     - 0.69 ns; 87 fC
     -
     - met
   * - kv_wldrv (tb_wldrv, schematic)
     - A
     - WL edge rise 1.70 ns, fall 1.52 ns
     - 1-2 ns
     - met
   * -
     - B
     - 1.35 ns, 1.57 ns
     -
     - met
   * -
     - C1
     - 1.43 ns, 1.25 ns
     -
     - met
   * -
     - C2
     - 1.68 ns, 1.67 ns
     -
     - met
   * -
     - C3
     - 1.32 ns, 1.38 ns
     -
     - met
   * -
     - C4
     - 1.52 ns, 1.72 ns
     -
     - met
   * - kv_colsw (tb_colsw, schematic)
     - all
     - stops at every crossing (and at tt): the deck gives kv_colsw six nodes,
       the cell has eight (BL DL DLH SEL SELB WREN WBL VSS)
     - Ron <= 1 kOhm
     - missed (no figure)
   * - kv_colsw (scratch copy of tb_colsw with eight nodes, schematic)
     - A
     - Ron 599 Ohm; charge onto DL at turn-off -4.8 fC
     - Ron <= 1 kOhm
     - met
   * -
     - B
     - 858 Ohm; -5.8 fC
     -
     - met
   * -
     - C1
     - 551 Ohm; -5.7 fC
     -
     - met
   * -
     - C2
     - 898 Ohm; -5.9 fC
     -
     - met
   * -
     - C3
     - 484 Ohm; -6.6 fC
     -
     - met
   * -
     - C4
     - 776 Ohm; -6.7 fC
     -
     - met
   * - kv_clamp (tb_clamp: extracted clamp, reference and DAC; tb_clamp_level:
       extracted clamp)
     - A
     - DLH - DL -5.5 mV (code 0), -5.8 mV (code 31); erased BL 0.575-0.611 V;
       erased_line 0.580 V
     - DLH - DL within +-15 mV; BL 0.54-0.66 V; erased_line 0.56-0.64 V
     - met
   * -
     - B
     - -7.0, -7.3 mV; 0.572-0.618 V; 0.576 V
     -
     - met
   * -
     - C1
     - -5.6, -6.0 mV; 0.574-0.610 V; 0.581 V
     -
     - met
   * -
     - C2
     - -7.1, -7.4 mV; 0.572-0.618 V; 0.575 V
     -
     - met
   * -
     - C3
     - -5.3, -5.7 mV; 0.576-0.610 V; 0.581 V
     -
     - met
   * -
     - C4
     - -6.9, -7.1 mV; 0.573-0.617 V; 0.576 V
     -
     - met
   * - kv_ref (tb_ref, extracted)
     - A
     - copy error 0.0001 %; SAREF 1.70 V
     - <= 1 %
     - met
   * -
     - B
     - 0.0001 %; 1.82 V
     -
     - met
   * -
     - C1
     - 0.0001 %; 2.00 V
     -
     - met
   * -
     - C2
     - 0.0001 %; 1.99 V
     -
     - met
   * -
     - C3
     - 0.0002 %; 2.13 V
     -
     - met
   * -
     - C4
     - 0.0002 %; 2.12 V
     -
     - met
   * - kv_dac (tb_dac, tb_dac_dnl, extracted)
     - A
     - monotonic in both; worst step 0.0027 LSB off (tb_dac), DNL 0.0003 uA
       (tb_dac_dnl); total 4.03 uA
     - monotonic; DNL <= 0.08 uA; 4 uA
     - met
   * -
     - B
     - monotonic; 0.0020 LSB; 0.0004 uA; 4.03 uA
     -
     - met
   * -
     - C1
     - monotonic; 0.0011 LSB; 0.0003 uA; 4.02 uA
     -
     - met
   * -
     - C2
     - monotonic; 0.0015 LSB; 0.0004 uA; 4.02 uA
     -
     - met
   * -
     - C3
     - monotonic; 0.0008 LSB; 0.0002 uA; 4.03 uA
     -
     - met
   * -
     - C4
     - monotonic; 0.0012 LSB; 0.0003 uA; 4.03 uA
     -
     - met
   * - kv_sa (tb_sa, extracted; second layout, tb_sa with its latch check)
     - A
     - wrong decisions 0 of 17; gain 7.22; SAEN to DOUT 0.78 ns
     - every decision right; gain >= 5
     - met
   * -
     - B
     - 0; 8.55; 0.54 ns
     -
     - met
   * -
     - C1
     - 0; 7.33; 0.64 ns
     -
     - met
   * -
     - C2
     - 0; 8.55; 0.69 ns
     -
     - met
   * -
     - C3
     - 0; 7.46; 0.47 ns
     -
     - met
   * -
     - C4
     - 0; 8.66; 0.48 ns
     -
     - met
   * - kv_timer (tb_timer, schematic, with kv_bias; C2 11.8 fF)
     - A
     - t_sa 13.80 ns; t_eq 6.61 ns
     - t_sa 9.5-14 ns
     - met
   * -
     - B
     - 9.82 ns; 4.73 ns
     -
     - met
   * -
     - C1
     - 10.35 ns; 4.98 ns
     -
     - met
   * -
     - C2
     - 10.66 ns; 5.14 ns
     -
     - met
   * -
     - C3
     - 12.72 ns; 6.07 ns
     -
     - met
   * -
     - C4
     - 13.21 ns; 6.32 ns
     -
     - met

DOUT by 17 ns is a whole-channel figure and was not run. From the block
figures (0.5 ns CLK to STB as budgeted, t_sa, tb_sa's SAEN to DOUT at the
same crossing) it comes to 15.8 ns at A and at most 14.6 ns elsewhere: an
estimate.

Misses, and what was done
-------------------------

The first pass (2026-12-21, layouts of commit 5a14c15) missed three cases;
each was mended and its bench run again at every crossing, as the table
above shows:

- **kv_sa, B, C2, C4 (extracted).** A 20 mV read right after a 1 V read of
  the other sign was decided as the 1 V read was (reads 7 and 13, and read 5
  at C2); the schematic made no wrong decision. Fix: the sense amplifier's
  layout drawn again with its PMOS loads over the input pair and its outputs
  short and apart (doc/notes/kv_sa_layout_wiring.md); tb_sa now also checks
  the StrongARM's own decision in every read, so a read that keeps DOUT is
  judged too.
- **kv_timer, A.** t_sa 14.18 ns against 14 ns. Fix: C2 from 12.7 to
  11.8 fF (doc/notes/kv_timer.md).
- **kv_colsw, bench.** tb_colsw had not run since the cell gained its hold
  switch. Fix: its instances have the cell's eight nodes.

Not run: the whole-channel benches; tb_bias with ``ramp_us = 100``;
mismatch samples (the VREF06 and DLH budgets are 3 sigma figures; these are
nominal); slow and hot at low supplies (ss, 85 C, 3.0 V), which is not among
the specification's crossings and is where the read switch's Ron would be
highest.


The read bench over the whole range
-----------------------------------

The specification's five corners do not hold every worst case of the whole
channel, so the read bench (benches/read.sp, the whole channel with the
extracted sense core) was also run under each condition below. The runs were
made once, outside CI, on 2026-12-21, at commit 828159d (after the timer's
change of doc/notes/timer_window_crossings.md), after ``make rtl layout``;
the runs before that change, at commit 4f6dd5f, found the timer's window
missed at two ends and are summed up there. Each process runs through the
corner that carries it, which also sets the passives (ss with wcs, ff with
bcs, the others nominal). Temperature and supplies are set with ``--at``,
for example:

.. code-block:: sh

   signoff sim signoff/kavrel.toml read -j 1 --corner ss_cold --at temp=85 \
       --at vdd=3.0 --at vddl=1.08 --out build/cross/ss_85_3v0_1v08

Every process was run at -40 and 85 C, once with both supplies at their low
ends (3.0 V, 1.08 V) and once with both at their high ends (3.6 V, 1.32 V).
Mixed supply pairs were added at sf_cold's and fs_hot's own supplies, at slow
and hot, where access and the clamp's low end were worst, and at fast and
cold, where SAEN came earliest. Typical (27 C, 3.3 V, 1.2 V) completes the
27 conditions. Each condition is two decks, with the erased cell at 10 uA
and at 6 uA. Each deck ran on one ngspice thread, four to six decks at a
time. A condition took 302-411 CPU seconds (user), and all of them together
took 9531 s. No run stopped, and none of the 54 decks logged an ngspice
error or "timestep too small". Devices are nominal (no mismatch).

Results
~~~~~~~

The figures are those of the 10 uA deck, except the second error count,
which is that of the 6 uA deck. Every run calibrated in 7 cycles and left
TRIM_SAT low.

.. begin: generated by doc/range.py (conditions)

Read bench runs at commit 828159d (extracted core, nominal devices):

.. list-table::
   :header-rows: 1

   * - condition
     - errors, 10 and 6 uA
     - access erased (ns)
     - access programmed (ns)
     - clamp low (V)
     - clamp high (V)
     - trim code
   * - ff bcs, -40 C, 3.0 V, 1.08 V
     - 0, 0
     - 10.8595
     - 10.9155
     - 0.576159
     - 0.598178
     - 15
   * - ff bcs, -40 C, 3.0 V, 1.32 V
     - 0, 0
     - 10.9353
     - 10.9595
     - 0.576012
     - 0.598221
     - 15
   * - ff bcs, -40 C, 3.6 V, 1.08 V
     - 0, 0
     - 10.8354
     - 10.8925
     - 0.579662
     - 0.602556
     - 15
   * - ff bcs, -40 C, 3.6 V, 1.32 V
     - 0, 0
     - 10.9059
     - 10.9324
     - 0.579494
     - 0.602218
     - 15
   * - ff bcs, 85 C, 3.0 V, 1.08 V
     - 0, 0
     - 10.8456
     - 10.902
     - 0.572948
     - 0.598909
     - 15
   * - ff bcs, 85 C, 3.6 V, 1.32 V
     - 0, 0
     - 10.9858
     - 11.0163
     - 0.57495
     - 0.601718
     - 16
   * - fs, -40 C, 3.0 V, 1.08 V
     - 0, 0
     - 12.7961
     - 12.8625
     - 0.573591
     - 0.597218
     - 15
   * - fs, -40 C, 3.6 V, 1.32 V
     - 0, 0
     - 12.6973
     - 12.7247
     - 0.577187
     - 0.601222
     - 15
   * - fs, 85 C, 3.0 V, 1.08 V
     - 0, 0
     - 12.78
     - 12.8393
     - 0.570018
     - 0.598399
     - 15
   * - fs, 85 C, 3.0 V, 1.32 V
     - 0, 0
     - 12.8052
     - 12.8377
     - 0.569851
     - 0.598568
     - 15
   * - fs, 85 C, 3.6 V, 1.32 V
     - 0, 0
     - 12.7873
     - 12.8173
     - 0.572521
     - 0.601164
     - 15
   * - sf, -40 C, 3.0 V, 1.08 V
     - 0, 0
     - 12.4974
     - 12.5884
     - 0.573689
     - 0.597364
     - 15
   * - sf, -40 C, 3.6 V, 1.08 V
     - 0, 0
     - 12.4648
     - 12.5528
     - 0.577283
     - 0.601824
     - 15
   * - sf, -40 C, 3.6 V, 1.32 V
     - 0, 0
     - 12.3893
     - 12.4235
     - 0.577135
     - 0.601363
     - 15
   * - sf, 85 C, 3.0 V, 1.08 V
     - 0, 0
     - 12.4156
     - 12.4931
     - 0.570191
     - 0.598568
     - 15
   * - sf, 85 C, 3.6 V, 1.32 V
     - 0, 0
     - 12.4443
     - 12.486
     - 0.572484
     - 0.601425
     - 15
   * - ss wcs, -40 C, 3.0 V, 1.08 V
     - 0, 0
     - 14.6336
     - 14.7334
     - 0.572264
     - 0.597024
     - 15
   * - ss wcs, -40 C, 3.6 V, 1.32 V
     - 0, 0
     - 14.3578
     - 14.4003
     - 0.575949
     - 0.600937
     - 15
   * - ss wcs, 85 C, 3.0 V, 1.08 V
     - 0, 0
     - 14.5299
     - 14.6237
     - 0.569017
     - 0.599322
     - 15
   * - ss wcs, 85 C, 3.0 V, 1.32 V
     - 0, 0
     - 14.4142
     - 14.4614
     - 0.568896
     - 0.599829
     - 15
   * - ss wcs, 85 C, 3.6 V, 1.08 V
     - 0, 0
     - 14.5073
     - 14.6122
     - 0.571829
     - 0.602071
     - 15
   * - ss wcs, 85 C, 3.6 V, 1.32 V
     - 0, 0
     - 14.3894
     - 14.438
     - 0.571659
     - 0.602022
     - 15
   * - tt, -40 C, 3.0 V, 1.08 V
     - 0, 0
     - 12.6103
     - 12.6891
     - 0.573655
     - 0.597255
     - 15
   * - tt, -40 C, 3.6 V, 1.32 V
     - 0, 0
     - 12.5271
     - 12.5638
     - 0.577164
     - 0.601285
     - 15
   * - tt, 27 C, 3.3 V, 1.2 V
     - 0, 0
     - 12.5012
     - 12.5379
     - 0.573806
     - 0.599943
     - 15
   * - tt, 85 C, 3.0 V, 1.08 V
     - 0, 0
     - 12.5625
     - 12.6353
     - 0.570117
     - 0.598539
     - 15
   * - tt, 85 C, 3.6 V, 1.32 V
     - 0, 0
     - 12.5978
     - 12.6363
     - 0.572489
     - 0.601282
     - 15

.. end: generated by doc/range.py (conditions)

Worst points
~~~~~~~~~~~~

Over the whole range every row of the read bench is met. The slowest read
is now ss_cold itself; slow and hot reads 0.1 ns faster.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst over the range
     - where
     - worst at the five corners
   * - errors (10 uA, 6 uA)
     - 0
     - 0, 0
     - every condition
     - 0, 0
   * - access_erased_ns
     - 30 (stretch 20)
     - 14.63
     - ss, wcs, -40 C, 3.0 V, 1.08 V
     - 14.63 (ss_cold)
   * - access_programmed_ns
     - 30 (stretch 20)
     - 14.73
     - ss, wcs, -40 C, 3.0 V, 1.08 V
     - 14.73 (ss_cold)
   * - vbl_erased_min_v
     - at least 0.54
     - 0.5689
     - ss, wcs, 85 C, 3.0 V, 1.32 V
     - 0.5699 (fs_hot)
   * - vbl_erased_max_v
     - at most 0.66
     - 0.6026
     - ff, bcs, -40 C, 3.6 V, 1.08 V
     - 0.6018 (sf_cold)
   * - trim_code
     - 0-31, TRIM_SAT low
     - 15-16
     - 16 at ff, bcs, 85 C, 3.6 V, 1.32 V
     - 15-16
   * - cal_cycles
     - at most 8
     - 7
     - every condition
     - 7

doc/range.csv gives each figure's least, typical and greatest value with the
condition of each extreme, for the datasheet. It is written by
``python3 doc/range.py`` from the run folders under build/cross.

SAEN over the range
~~~~~~~~~~~~~~~~~~~

In the read bench, access follows SAEN. In the runs at commit 4f6dd5f,
before the timer's change, CLK to SAEN ran from 9.84 ns (ff, bcs, -40 C,
3.6 V, 1.08 V) to 14.58 ns (ss, wcs, 85 C, 3.0 V, 1.08 V), and DOUT
followed SAEN by 0.34-0.74 ns. tb_timer (kv_timer with kv_bias, schematic)
was therefore run under every process at -40 and 85 C with all four supply
pairs, and at typical, at that commit. Each run took 13-18 CPU seconds.
t_sa (ns) before the change, against the 9.5-14 ns window (after it the same
grid gives 10.00-13.57 ns, doc/notes/timer_window_crossings.md):

.. list-table::
   :header-rows: 1

   * - process
     - temperature (C)
     - 3.0 V, 1.08 V
     - 3.0 V, 1.32 V
     - 3.6 V, 1.08 V
     - 3.6 V, 1.32 V
   * - tt
     - -40
     - 11.46
     - 11.44
     - 11.44
     - 11.42
   * - tt
     - 85
     - 11.82
     - 11.88
     - 11.81
     - 11.87
   * - ss (wcs)
     - -40
     - 13.80
     - 13.70
     - 13.77
     - 13.67
   * - ss (wcs)
     - 85
     - **14.14**
     - **14.11**
     - **14.12**
     - **14.08**
   * - ff (bcs)
     - -40
     - **9.46**
     - 9.51
     - **9.44**
     - **9.49**
   * - ff (bcs)
     - 85
     - 9.82
     - 9.94
     - 9.81
     - 9.93
   * - sf
     - -40
     - 11.58
     - 11.57
     - 11.55
     - 11.55
   * - sf
     - 85
     - 11.90
     - 11.99
     - 11.89
     - 11.97
   * - fs
     - -40
     - 11.38
     - 11.32
     - 11.36
     - 11.30
   * - fs
     - 85
     - 11.77
     - 11.79
     - 11.76
     - 11.78

Typical (27 C, 3.3 V, 1.2 V) gives 11.58 ns. The window is missed at both
ends, at slow and hot (by 0.14 ns at most) and at fast and cold (by 0.06 ns
at most). The read bench nevertheless read right under both conditions, the
weak erased cell included. The two worst crossings became rows of
signoff/kavrel.toml (timer_window_slow_hot at ss_cold, 85 C, 3.0 V, 1.08 V,
and timer_window_fast_cold at ff_hot, -40 C, 3.6 V, 1.08 V), which failed.
The cause, t_sa rising with temperature at each process, and the fix, the
comparators' tails on IBTIM and 4:1 input pairs, are in
doc/notes/timer_window_crossings.md; both rows are met since (13.51 and
10.00 ns).

The read bench itself gained no rows. It meets every limit with room (28.9 mV
above the clamp's floor, 57 mV below its ceiling and 5.3 ns inside the
stretch access), and a condition would add about 5.5 CPU minutes to CI.

Not run at these conditions: mismatch samples, the other whole-channel
benches (pattern, startup, offset, stability), tb_sa, and temperatures other
than -40, 27 and 85 C.
