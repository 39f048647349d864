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
leaf is its schematic. The budgets are the plan's (its section 4 and each
bench's header).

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
figures (0.5 ns CLK to STB from the plan, t_sa, tb_sa's SAEN to DOUT at the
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
