Design review of the Kavrel read channel
=========================================

R1-R10 are the findings of the plan's design review (architecture revision
2, before design, from the requirements and the plan alone), each with its
failing case, and what the circuit does about each. F1-F9 are the faults that
building the first circuit found. Figures are from the schematic (no layout
is drawn yet): the whole-channel figures from the run that
``doc/results.rst`` names, the block benches' (tb_*) from their runs while
designing (2026-12-20). tb_bias, tb_sa, tb_clamp and tb_dac were rerun at
tt and tb_timer at the five corners on 2026-12-21 with the netlists of that
run; a block figure below is from the design runs unless its text gives the
later one (tb_timer's t_sa in R3 and F9); "read", "pattern",
"offset", "startup" and "stability" are the whole-channel benches in
``benches/``, "tb_*" the block benches in ``benches/blocks/``.

Findings of the review (R1-R10)
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 30 28

   * - id
     - failing case
     - severity
     - fix, as built
     - covered by
   * - R1
     - tt, continuous reads: 31 switches opening at each strobe dip DL by
       34-68 mV while calibration opens none (trim 1-2 uA off); in the idle
       half all 32 bit lines hang on DL and droop; unaddressed bit lines
       drain through the row's cells
     - blocks offset_trimmed, function, checkerboard
     - A burst keeps only the addressed switch closed; standby closes all;
       calibration is a burst on BLCAL; source lines along the columns
       (integration requirement). The plan's charge-cancelling dummies and
       DLREF dummies were built and then removed: they made the first read
       after standby fail (F1). The first read after standby is instead
       made like a burst read by releasing EQ later (F2).
     - read bench: a burst of four reads, then two standby cycles, then
       two reads; errors 0 at all five corners. offset bench (burst reads).
   * - R2
     - ss_cold erased read: 10 uA x 5 kOhm of switch drops the bit line to
       0.51 V; ff_hot: the line steps 98 mV from standby and is still
       55-72 mV high at the window's start
     - blocks clamp_low, clamp_high
     - Replica leg with a copy of the column switch; switch 2.5/0.45 um,
       Ron 0.5-0.9 kOhm (tb_colsw); bleeds 6 uA; followers W/L 30 (F3)
     - read: vbl_erased_min_v 0.594 V, vbl_erased_max_v 0.649 V, worst
       of five corners (limits 0.54 and 0.66 V)
   * - R3
     - the timer on the PTAT/R bias at ss_cold: t_sa 20 ns, DOUT 22 ns,
       after CLK falls
     - blocks access, calibration, checkerboard at ss_cold
     - IBTIM = VREF06 / R_rppd charges MIM ramps to VREF06: t = R x C;
       t_sa 10.1-14.1 ns over the corners (tb_timer); the plan's 9.5-13 ns
       window is missed at ss_cold (F9)
     - read access at ss_cold 15.1-15.2 ns, ff_hot 10.8 ns: DOUT before
       the 17 ns that the SAR's sampling needs
   * - R4
     - offset -0.1 uA: a plain 5-bit search leaves -0.225 uA
     - degrades margin (offset)
     - HALF unit on the reference side during the trials (kv_dac, kv_ctrl)
     - offset bench: offset_trimmed_ua (doc/results.rst); the logic bench
       that checks the final code is not built yet (pending)
   * - R5
     - the MSB trial in the cycle where WLREF turns on and 32 switches open
     - blocks offset_trimmed
     - WLREF on in reset; a settle cycle; trials in cycles 2-6; READY at
       the end of cycle 7
     - read: cal_cycles 7 at all corners (limit 8)
   * - R6
     - the staircase offset search spans only +-1 uA; CI at 275-305
       core-minutes
     - blocks offset judging; CI time
     - bisection over 5 +- 4 uA; out of range prints the bound (4 uA),
       which fails; one run a sample, the search stopping and resuming the
       transient (F4)
     - offset bench; tests/test_offset_search.py; doc/cpu.rst
   * - R7
     - 32 level shifters toggling each read: about 96 uA
     - blocks supply_current
     - shifters toggle only on an address or mode change; kv_ls draws
       73-118 fC a transition (tb_ls)
     - pattern: iavg_ua (doc/results.rst); the make target with the address
       changing every read is not built yet
   * - R8
     - WLCAL against the array's row: 1 ns of skew at 0.4 uA/ns
     - degrades margin (offset)
     - one driver cell, kv_wldrv, for WLREF, WLCAL and the benches' array
       row; BLCAL built as the critical column (the same column model and
       column slice)
     - offset bench
   * - R9
     - the logic draws nothing in ngspice
     - budget honesty
     - the flow is to print the logic's current
     - not built yet (pending: flow)
   * - R10
     - Mcc in weak inversion at 14 uA: about 75 fF of overlap on SAIN
     - degrades margin (access)
     - Mcc 24/0.8 um (W/L 30) near moderate inversion, about 7 fF of drain
       overlap; 40 fF MIM on SAIN and on SAREF sets the signal
     - read access (doc/results.rst); tb_clamp: 0.43-0.47 V across SAIN and
       SAREF at SAEN with a 10 uA cell

Faults found while building (F1-F9)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - read bench, tt: the first read after standby read an erased cell as
       programmed. The half-size dummies on DL took back more charge than
       31 opening switches left there (DL up 0.2-0.3 V, Mcc off); the DLREF
       dummies dipped DLREF to 0.2 V
     - blocks function
     - no dummies: DL dips instead and Mcc restores it while EQ is on
       (doc/notes/first_read_after_standby.md)
     - read bench, reads 5 and 6
   * - F2
     - offset bench, tt: reads that follow a standby tripped about 0.3-0.4
       uA away from the burst reads that calibration uses
     - degrades margin (offset)
     - EQ released later, t_eq 5.4 ns at tt
       (doc/notes/eq_release_after_standby.md); the shift that remains
       after standby is not yet measured at every corner
     - offset bench (burst reads); read bench (reads after standby)
   * - F3
     - read bench, ff_hot: vbl_erased_max_v 0.659 V against 0.66 V
     - margin of clamp_high
     - bleeds 6 uA, followers 24/0.8 (doc/notes/clamp_high_ff_hot.md)
     - read: 0.649 V at ff_hot
   * - F4
     - the plan's .control search (alterparam, reset) loses the logic:
       d_cosim does not restart
     - blocks the offset bench
     - the search stops the transient between reads, alters the cell
       current and resumes (doc/notes/d_cosim_restart.md)
     - offset bench; tests/test_offset_search.py
   * - F5
     - d_cosim (Icarus) hangs on a port wider than 32 bits
     - blocks every whole-channel bench
     - two output ports, one vector (doc/notes/d_cosim_wide_port.md)
     - every whole-channel bench
   * - F6
     - the operating point ran before the logic: every switch open, the
       reference row off
     - slow, unrealistic starts
     - outputs all 0 in reset, active-low selects and enables
       (doc/notes/d_cosim_operating_point.md)
     - read, pattern, offset: ibias_ua and the reset state at t = 0
   * - F7
     - ngspice refuses m on a kit cell that the netlist defines twice
     - blocks the benches' lumped columns
     - kv_sa drives DOUT with sg13g2_buf_4
       (doc/notes/ngspice_m_repeated_subckt.md)
     - every whole-channel bench
   * - F8
     - "Timestep too small" in a few of every sixty whole-channel runs, at a
       timer event, most often in the bias block's pnp
     - blocks the read, pattern and offset benches at random
     - the kit's pnpMPA base-resistance model (IRB) stalls Newton; kv_bias now
       uses diode-connected npn13G2 units (doc/notes/kv_bias_pnp_model.md).
       One stop remained, at the timer's comparator after 0.5 ns steps; the
       whole-channel benches step at most 0.1 ns (+40 % CPU). Not proven
       gone: listed (pending: sim_robustness;
       doc/notes/metastable_timestep.md)
     - all whole-channel benches
   * - F9
     - tb_timer, ss_cold: t_sa 14.1 ns against the plan's 9.5-13 ns (the
       corners pair ss with wcs resistors and capacitors: R x C spans 1.46)
     - plan budget, no row missed
     - none yet; access at ss_cold is 15.2 ns, within the 17 ns the SAR's
       sampling allows (doc/notes/kv_timer.md)
     - read access at ss_cold
