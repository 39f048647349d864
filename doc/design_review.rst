Design review of the Kavrel read channel
=========================================

The channel holds the selected bit line at 0.6 V with a replica-biased
clamp, weighs its current against a reference cell's through a PMOS mirror,
and trims its offset by a 5-bit successive-approximation search at
power-up. This page keeps the ways this could fail that the reviews and the
building found, each with its failing case, its severity, the fix as built
and the run that covers it.

R1-R10 are the findings of the plan's design review (architecture revision
2, before design, from the requirements and the plan alone), each with its
failing case, and what the circuit does about each. F1-F9 are the faults that
building the first circuit found. S1-S7 and T1-T4 are the second round
(the first circuit's review and the review of revision 3), F10-F16 what
building revision 3 and drawing the sense core found, and U1-U13 the third
round, after every row of the specification was met on the extracted core.

Where the figures come from: a failing case's figures are the review's own
estimates from the kit's model cards, or the design run that the entry
names. In R1-R10 and F1-F9 the figures under "fix" and "covered by" are from
the first circuit's runs on the schematic (every leaf as its netlist, no
layout drawn yet) of 2026-12-20: the whole-channel benches of the whole run
of that day, the block benches (tb_*) of the design runs, tb_bias, tb_sa,
tb_clamp and tb_dac rerun at tt and tb_timer at the five corners on
2026-12-21 where an entry says so (tb_timer's t_sa in R3 and F9). In S1-S7,
T1-T4 and F10-F16 they are from the runs of 2026-12-21 before the third
round, with the sense core extracted where the entry says so. In U1-U13
each entry names its run. The rows' present figures, from the whole
sign-off run that it names with its commit, are in ``doc/results.rst``;
"read", "pattern", "offset", "startup" and "stability" are the whole-channel
benches in ``benches/``, "tb_*" the block benches in ``benches/blocks/``.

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
       t_sa 10.1-14.1 ns over the corners at first (F9); with C2 at 11.8 fF
       9.8-13.8 ns over the corners and crossings (F16)
     - read access at ss_cold 15.1-15.2 ns, ff_hot 10.8 ns: DOUT before
       the 17 ns that the SAR's sampling needs
   * - R4
     - offset -0.1 uA: a plain 5-bit search leaves -0.225 uA
     - degrades margin (offset)
     - HALF unit on the reference side during the trials (kv_dac, kv_ctrl)
     - offset bench: offset_trimmed_ua (doc/results.rst); logic bench: the
       final code against 64 offsets across +-3.9 uA, both sides of every
       code's edge (logic.failures)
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
     - pattern: iavg_ua with the column changing at every read
       (doc/results.rst)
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
     - the flow prints the logic's current from its power report with the
       activity of the logic bench's reads on the routed netlist; clock
       gating where the logic idles (doc/notes/logic_current.md)
     - flow: logic_iavg_ua, row logic_current and the goal on the channel's
       and the logic's current together (doc/results.rst)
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
       whole-channel benches stepped at most 0.1 ns (+40 % CPU), later
       0.2 ns with ngspice's default gmin (F14). The cause, found later: a
       Newton step across the latch's decision that runs off to NaN, from
       which ngspice restarts the kit's OSDI devices; now steps under about
       0.1 ns while the latch decides (a step guard). Not proven gone: listed (pending: sim_robustness;
       doc/notes/metastable_timestep.md)
     - all whole-channel benches
   * - F9
     - tb_timer, ss_cold: t_sa 14.1 ns against the plan's 9.5-13 ns (the
       corners pair ss with wcs resistors and capacitors: R x C spans 1.46)
     - plan budget, no row missed
     - none yet; access at ss_cold is 15.2 ns, within the 17 ns the SAR's
       sampling allows (doc/notes/kv_timer.md)
     - read access at ss_cold

Second round (S1-S7, T1-T4)
---------------------------

The first circuit met every transistor row on the schematic. Its review,
and a review of the revised plan (architecture revision 3) by calculation from
the kit's model cards, found the cases below. S1-S3 are also the three
cases of a second reading of the plan (unselected lines floating through a
burst; a signed offset against a row with only a maximum; the first read
after standby tested only with an erased cell). Figures: "read", "pattern",
"offset", "clamp" are the whole-channel benches with the sense core
(kv_clamp, kv_ref, kv_sa, kv_dac) extracted from its layout, the rest of
the channel schematic, from the runs of 2026-12-21 that ``doc/results.rst``
and doc/cpu.rst name; "tb_*" the block benches.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 30 28

   * - id
     - failing case
     - severity
     - fix, as built
     - covered by
   * - S1
     - a long burst on column 0 leaves columns 1-31 floating; 10 pA on
       0.55 pF lowers a line 18 mV/ms, and a later read of a programmed
       cell on such a line must refill 0.2 pC against a 28 fC signal
     - margin of function, unbounded with time
     - every column has a hold switch to the hold line DLH (kv_colsw),
       driven by its shifter's complement output; kv_clamp's hold follower
       Mch (gate on VCLAMP, drain on a PMOS diode at Mpd's current density,
       bleed 3 uA) holds DLH at DL's idle level; no line ever floats
     - read: P on column 1 and E on column 2 after the whole run on DLH,
       every line leaking 10 nA; pattern: a column change at every read;
       errors 0 at the five corners
   * - S2
     - a sample tripping at 4.1 uA is printed -0.9 uA and passes a row of
       max 0.6
     - hides a failing sample
     - the offset bench prints magnitudes, |T - 5| (it did already)
     - tests/test_offset_search.py: a trip 0.9 uA below 5 uA and one 0.3 uA
       above print 0.9 and 0.3
   * - S3
     - the first read after standby was an erased one, which a dip of DL
       helps; a programmed one is harmed
     - hides a failing read
     - the read bench reads E P E P E, two standby cycles, then P first
     - read: errors 0 and access_programmed_ns counts that P, five corners
   * - S4
     - the clamp window held at the nominal corners only: 0.649 V at
       ff_hot plus VREF06's 3 sigma is 0.68 V
     - clamp_high on real parts
     - the replica carries bleed + 4 uA, centring the window (F11); the
       OTA's mirrors are 16-32 um2 (clamp sigma 6.7 to 2.9 mV, F12);
       VREF06's sigma from 10 to 4.5 mV over 30 samples at tt (tb_bias,
       schematic; doc/notes/kv_bias.md)
     - rows clamp_low_mismatch and clamp_high_mismatch (clamp bench, 30
       samples at ss_cold and ff_hot)
   * - S5
     - CI used 194 core-minutes on the schematic alone
     - landing on a 2-core machine
     - one ngspice thread a run (F13), 0.2 ns steps, the offset search of 6
       steps over 5 +- 1 uA from the first read after calibration, the
       benches' idle inputs on one buffer, the bench columns' unaddressed
       rows as capacitance
     - doc/cpu.rst
   * - S6
     - only the clamp's loop had a phase margin
     - requirement not shown
     - the stability bench breaks the bias block's loop too
     - stability: pm_deg, five corners
   * - S7
     - the pattern read one column; code running from the array changes
       column at almost every read
     - hides current and a read path
     - the pattern walks columns 0-3, one column change a read,
       checkerboard over rows and columns
     - pattern: errors 0, iavg_ua, five corners
   * - T1
     - DLH's idle level against DL's: trim code, drain voltage and Mch
       mismatch sum to +25/-19 mV against +-15 mV
     - offset on column changes; clamp_high
     - the DAC steers into SAIN and SAREF, so DL idles on the bleed alone at
       every code; Mch's drain on a PMOS diode at Mpd's density
     - tb_clamp, codes 0 and 31: DLH - DL -5.6 to -7.8 mV at ss_cold, tt,
       ff_hot; over 30 samples -12.2 to -0.9 mV (sigma 2.4 mV), schematic
   * - T2
     - a column change or the first read after standby carries a switch
       kick that burst reads and the calibration never see
     - offset_trimmed
     - every read, calibration reads included, moves its line from DLH
       onto DL for the CLK-high half (kv_ctrl gates the selects with the
       strobe), so all reads share one event and the trim removes it; the
       hold switch is the read switch's size, so the kick itself is small
       (F10)
     - offset bench, reads alternating between columns 0 and 1
   * - T3
     - counted cycle by cycle the planned benches need 207-232 core-minutes
     - landing on a 2-core machine
     - as S5
     - doc/cpu.rst
   * - T4
     - the clamp's idle level at code 0 and ff_hot is 14-24 mV above
       mid-code
     - clamp_high
     - the DAC on the sense nodes (T1)
     - read: clamp figures with the calibrated code; clamp rows

Faults found while building revision 3 and drawing the sense core (F10-F16)
--------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F10
     - tb_clamp: the read switch's turn-on lifted the bit line 12 mV at the
       window's start
     - margin of clamp_high
     - hold switch as large as the read switch
       (doc/notes/switch_event_kick.md)
     - read and clamp: vbl_erased_max_v
   * - F11
     - clamp bench, ff_hot: 0.657 V against 0.66 V with the replica at
       bleed + erased cell
     - clamp_high
     - replica at bleed + 4 uA (doc/notes/clamp_window_centre.md)
     - clamp rows; read: 0.568-0.623 V over the five corners (extracted)
   * - F12
     - tb_clamp_level over 30 samples: the clamp alone spread the erased
       line with sigma 6.7 mV, twice the plan's share
     - clamp rows over mismatch
     - the OTA's mirror devices from 2-4 um2 to 16-32 um2, long
     - tb_clamp_level (30 samples, tt): sigma 2.9 mV
   * - F13
     - ngspice ran two threads a run: the CPU of doc/cpu.rst was 1.8 times
       its wall time
     - CI budget honesty
     - num_threads=1 in every configuration (doc/notes/ngspice_threads.md)
     - doc/cpu.rst
   * - F14
     - pattern, ff_hot: "timestep too small" as the timer's comparator B
       switched, with 0.2 ns steps and a gmin of 1e-10 S
     - blocks a run
     - ngspice's default gmin; the same deck then ran to the end
       (doc/notes/metastable_timestep.md)
     - every whole-channel run
   * - F15
     - tb_sa on the extracted kv_sa: two wrong decisions at fs_hot (+20 mV
       right after -1 V) from the preamp outputs' wiring
     - margin of the sense amplifier
     - the layout drawn again, PMOS loads over the input pair, outputs
       short and apart (doc/notes/kv_sa_layout_wiring.md); tb_sa checks the
       StrongARM's decision in every read
     - tb_sa at the five corners and the crossings, extracted: no wrong
       decision (doc/crossings.rst)
   * - F16
     - tb_timer at ss_cold with the new bias block: t_sa 14.18 ns against
       the plan's 9.5-14 ns
     - margin of access and of the SAR's sampling
     - C2 11.8 fF (doc/notes/kv_timer.md)
     - tb_timer: 9.8-13.8 ns over the corners and crossings

Third round (U1-U13)
--------------------

With every row of the specification met on the extracted core, a review of
what had been built read the netlists, benches, layout scripts, logic,
timing constraints and records, ran the read and offset benches beyond the
five corners, and read the plan's revision for verify reads (U9-U12). The
fixes below are built; the runs that cover them are named in each entry,
U1-U12's all on 2026-12-21, at tt with typical devices unless the entry says
otherwise, with the sense core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 30 28

   * - id
     - failing case
     - severity
     - fix, as built
     - covered by
   * - U1
     - calibrated at -40 C, 3.0 V and 1.08 V the search chose code 16, at
       85 C, 3.6 V and 1.32 V code 18; the cold code read hot tripped near
       5.5 uA
     - degrades offset_trimmed where the part is used (0.5 of 0.6 uA)
     - Cause found at a loaded code: temperature moved the trip 0.44 uA,
       VDDH 0.03 uA. The arriving bit line came from DL's idle level and
       still settled inside the sense window, more when hot; the reference
       column never moves. DLH now idles at the trip level (the hold
       follower's bleed 3 to 7 uA, its diode scaled); the remaining VDDH
       slope, 0.22 uA a volt, came from the equaliser's NMOS half, which is
       removed (doc/notes/trim_drift.md). The plan's own proposal, the
       reference column switched with each read, spent 1.6 uA of trim on
       the mirror's lag and left -0.25 uA of drift.
     - drift bench, row trim_drift (at most 0.3 uA, goal 0.15 uA): 0.141 uA
       with typical devices (CI run at 14b42b9), 0.203 uA with kv_dac's
       margin units on the sense nodes (CI runs at 07947b2 and bf83dfe; the
       goal missed, pending); make drift, five mismatch samples:
       0.016-0.234 uA at b8249fe (doc/trim_drift.rst)
   * - U2
     - a calibration cell at 1 uA pins the search at code 31 and READY
       still rises; the host cannot tell
     - a failed calibration reads every cell against the wrong level
     - TRIM_SAT: set with the last trial when the code ends at 31 with DOUT
       low or at 0 with DOUT high; cleared by reset and TRIM_LD
     - logic bench (1.0, 1.5 and 8.5 uA with offsets that pin and offsets
       that do not, 5 and 9.0 uA): 0 failures; reset test: 0 unknown
       outputs; saturation bench at 1.0 uA: code 31, TRIM_SAT high, READY in
       cycle 7; read bench: TRIM_SAT low at every corner. At 1.5 uA the
       channel trims 3.5 uA, inside its reach, to code 29, and TRIM_SAT
       stays low as it must; that row stays listed (signoff/pending)
   * - U3
     - the start-up figure of a bias stuck at zero was 0 us, which passes
     - requirement not shown
     - startup_figures fails on a flat or zero-state waveform; rows on the
       final VREF06 (0.58-0.62 V) and VDDH current (at least 20 uA); runs
       with VDDH and with VDDL 10 us first; start-up counted from both
       supplies in range (doc/notes/startup_figure.md)
     - startup bench at the five corners; tests/test_figures.py (a flat
       waveform and a zero state fail). VDDH first is not an allowed
       sequence (U13)
   * - U4
     - SAIN, SAREF, EQ and SAEN had no wiring between the drawn leaves;
       tb_sa drove SAIN from a voltage; Mch stood outside the followers'
       centroid
     - degrades signal and offset by an unmeasured share
     - estimates from a planned placement of the leaves in kavrel_core and
       in every deck that builds the core from its leaves (SAIN 4.4 fF, SAREF
       3.8 fF, 3.8 fF between them); tb_sa drives a current into 115 fF;
       kv_clamp's row is d a b c h c b a d with Mch at the centre
     - model bench: C_SAIN fit 144 to 155 fF at tt; tb_sa: 0 wrong
       decisions at the five corners and at ff_hot with 3.0 V and 1.08 V;
       kv_clamp's own sign-off (DRC, LVS, erased-line row)
   * - U5
     - the flow timed CLK at 50 % duty; at 45 % the DOUT sample on CLK's
       fall comes 2 ns earlier
     - hides the path that sizes the timer
     - the routed logic is timed at 45, 50 and 55 % duty, slow and fast
       Liberty, the DOUT-to-TRIM path reported by name
     - flow: DOUT-to-TRIM setup slack 0.765 ns at 45 % (slow), 2.765 ns at
       50 %; no negative slack at either end (rows slack_*_duty45/55)
   * - U6
     - slow and hot at low supplies reads slower than ss_cold; the five
       corners do not hold every worst case
     - datasheet limits not over the range
     - the read bench at 27 crossings of process, temperature and the
       supplies (doc/crossings.rst); the datasheet gives the whole range
     - read at commit 828159d: 0 errors at every crossing, access at most
       14.73 ns (ss_cold), clamp 0.569-0.603 V. The first crossing runs
       found tb_timer's window missed at ss, wcs, 85 C (14.14 ns) and at ff,
       bcs, -40 C (9.44 ns); the comparators' tails now copy IBTIM and their
       pairs are 4:1, and the grid of 41 crossings gives 10.00-13.57 ns
       (rows timer_window_slow_hot and timer_window_fast_cold,
       doc/notes/timer_window_crossings.md)
   * - U7
     - the datasheet took the 100 us start-up runs as 1 us runs; this
       page's figures were older than the run it named; results named no
       commit
     - wrong figures in the records
     - doc/datasheet.py reads each run's conditions; doc/results.py names
       the checked-out commit; this page names the run of each figure
     - tests/test_datasheet.py, tests/test_results.py
   * - U8
     - 13 % of comments were bare labels; decks opened with figure lists;
       the layout scripts' drawing procs were copied four times and two no
       longer stopped on a missing label
     - a missing pin label could pass unseen
     - one shared file of drawing procs (layout/draw.tcl) that stops on a
       label off paint; decks open with their circuit, their figures in
       doc/testbenches.rst; whole-word names for new nets
     - LVS of every drawn leaf (their own sign-off runs)
   * - U9
     - verify by a mirror ratio k: the mirror copies everything on SAREF,
       so at code 16 the trip moves by about 0.94 uA from its target
     - blocks the verify rows
     - the margin is 20 units of the trim DAC's unit in kv_dac's
       common-centroid array, 10 on each sense node in a read and all 20
       on one side in a verify read; the mirror stays 1:1
     - verify bench at the five corners (row verify_trip, at most 0.4 uA;
       searched on transistors, 0.516 uA at ff_hot: pending,
       doc/notes/verify_trip_direct.md);
       tb_margin at the five corners and over 30 samples at tt with the
       goal verify_trip_error_mismatch; the planted fault
       fault_margin_crossed
   * - U10
     - a mode change inside the read: switched mirror gates leave 35-55 mV
       on SAREF at EQ's release, a false erase-verify pass
     - a wrong verify read
     - MODE is sampled at CLK's fall, so the margin's steering changes in
       the idle half, as TRIM does; calibration runs at the read level
     - logic bench: a level scoreboard over 208 reads with MODE changed
       before each and set wrong in the low half before it, MODE moved
       during 80 calibrations; read bench: verify reads with the mode
       changing between them and one right after standby (rows
       verify_function and verify_access at the five corners)
   * - U11
     - the reference column on DLH between reads with WLREF on: its 5 uA
       flows from DLH
     - pulls DLH 24-37 mV low
     - does not arise: U1's fix keeps the reference column on DLREF and
       WLREF on, and moves DLH to the trip level instead
     - tb_clamp: DLH less DL by design (-35 to -46 mV at codes 0 and 31)
   * - U12
     - the verify rows as first planned cost 52-85 core-minutes
     - blocks landing on a two-core machine
     - verify reads inside the read bench's runs, the margin on a DC deck,
       the verify trips at the corners from one calibration and search a
       corner
     - doc/cpu.rst: the whole CI's CPU and each bench's share
   * - U13
     - VDDH up, VDDL below range: IBTIM charges kv_timer's ramp and dump
       nodes to VDDH, past the sg13_lv models' 1.6 V VDS_MAX
     - overstress
     - datasheet: VDDL with VDDH or ahead, at power-down too
     - no bench; found with VDDH 10 us first (tt, extracted core)
