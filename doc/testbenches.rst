Testbenches
===========

Every bench is a plain ngspice deck in ``benches/``, run by ``signoff`` at
the corners and samples of the rows that read it (``signoff sim
signoff/kavrel.toml BENCH --corner tt`` runs one). A deck prints its figures
as ``name = number`` lines, or writes waveforms that ``benches/figures.py``
turns into figures. The drawn leaves (kv_clamp, kv_ref, kv_sa and kv_dac)
are simulated from their extracted layouts, the other leaves from their
schematics.

The whole-channel decks instantiate ``kavrel_core`` from
``cells/kavrel.spice`` with a few column slices and lump the other columns
on one select. In the read, pattern, offset and saturation decks the inputs
come from sources with 100 ps edges through 100 ohm into kit buffers, which
run from the bench's own supplies, as does the array's row driver. DOUT
drives a kit flip-flop and 20 fF, and the other outputs 10 fF each. The array is the bench model in
``benches/cells/``, with its row driven by a kv_wldrv on WLEN. An erased
cell draws 10 uA (``ierased_ua``), a programmed cell 1 uA, and the reference
and calibration cells 5 uA, and every bit line leaks 10 nA (``ileak_na``).
Reset is released at 5 ns and calibration starts at the CLK edge at 10 ns.
Steps are held to 0.2 ns at most, and under about 0.1 ns from 9.8 to 14.4 ns
after each CLK rise, where SAEN rises and the latches decide: the decks include
``benches/cells/step_guard.spice``, a zero-volt source whose corners are
breakpoints every 0.2 ns in that window. A step that spans the latch's decision
can leave Newton without a solution and stop the run
(``doc/notes/metastable_timestep.md``). The read and pattern benches take
SPICE's own truncation-error tolerance (``set xtrtol=7``; ngspice takes 1 in a
deck with XSPICE devices), which moved the read figures by at most 0.09 ns and
0.3 mV; the searches that resolve 16 nA (offset, drift, verify, saturation)
and the model bench keep 1. The startup bench has a guard of its own while
VDDL rises (20-90 % of its final value on 1 us ramps, 45-85 % on 100 us
ramps).

The decks that build the sense core from its leaves (clamp, noise, stability,
tb_clamp and the model bench's sense and timer decks) carry the same wire
estimates on SAIN, SAREF, EQHB, SAEN and EQ as ``kavrel_core``, on each of
these nets that the deck contains and does not hold by a source. The model
bench's sa deck drives the sense amplifier through a stand-in impedance and
carries the SAEN estimate alone.

Whole-channel benches
---------------------

read
~~~~

The channel calibrates, reads a burst, stands by, reads again, changes
column and verifies, with CLK at 45 % duty. ``benches/figures.py`` holds
the plan below as ``READ_PLAN`` and ``VERIFY_PLAN`` and takes the figures
from ``read.dat``. The weak_erased row runs it again with
``ierased_ua=6``; the verify cells of column 3 keep their currents then.
MODE changes 15-35 ns before the CLK fall ahead of each read that needs a
new level.

.. list-table:: read: strobes (CLK rise)
   :header-rows: 1

   * - strobe
     - RD
     - column, row
     - cell
   * - 290, 330, 370, 410, 450 ns
     - high
     - 0; rows 0-4
     - erased, programmed, erased, programmed, erased
   * - 490, 530 ns
     - low
     - -
     - standby
   * - 570 ns
     - high
     - 0, row 1
     - programmed, the first read after standby
   * - 610 ns
     - high
     - 0, row 0
     - erased
   * - 650 ns
     - high
     - 1, row 0
     - programmed, a line that sat on the hold line until then
   * - 690 ns
     - high
     - 2, row 0
     - erased, the same
   * - 730, 770 ns
     - high
     - 3, rows 0 and 1
     - program-verify (MODE 01) of 1.0 and 4.0 uA cells
   * - 810 ns
     - high
     - 3, row 0
     - read (MODE 00) of the 1.0 uA cell, between the verify reads
   * - 850 ns
     - high
     - 3, row 2
     - erase-verify (MODE 10) of a 10 uA cell
   * - 890 ns
     - low
     - -
     - standby
   * - 930 ns
     - high
     - 3, row 3
     - erase-verify of a 6.0 uA cell, the first read after standby

.. list-table:: read: figures
   :header-rows: 1

   * - figure
     - meaning
   * - errors
     - wrong reads of the ten reads (MODE 00), DOUT taken 38 ns after each
       strobe
   * - verify_errors, access_verify_ns
     - wrong verify reads of the four, and their worst access
   * - access_erased_ns
     - CLK rise (50 %) to DOUT (50 %), worst erased read
   * - access_programmed_ns
     - the same, worst programmed read
   * - vbl_erased_min_v, vbl_erased_max_v
     - lowest and highest voltage at the selected erased cell, from its row
       at 90 % to SAEN at 50 %
   * - cal_cycles
     - cycles from the edge that starts calibration until READY rises with
       TRIM settled
   * - trim_code
     - the calibrated code
   * - trim_sat
     - 1 if TRIM_SAT is high at any time after READY rises
   * - ibias_ua
     - VDDH current at t = 0, which shows a bias stuck at zero

pattern
~~~~~~~

The channel calibrates, then reads 32 times at 25 MHz (CLK at 50 % duty)
from 290 ns. Read k addresses column k mod 4 and row k div 4, so the column
changes at every read, and A1 and A0 are set 15 ns before each strobe. Rows
0-3 hold a checkerboard (erased where row + column is even) and rows 4-7 its
inverse. ``benches/figures.py`` holds the plan as ``PATTERN_PLAN``.

.. list-table:: pattern: figures
   :header-rows: 1

   * - figure
     - meaning
   * - errors
     - wrong reads of the 32, DOUT taken 38 ns after each strobe
   * - iavg_ua
     - average current from VDDH and VDDL together over the 32 reads
   * - ibias_ua
     - VDDH current at t = 0

offset
~~~~~~

One mismatch sample a run. The channel calibrates on BLCAL (CLK at 50 %
duty), then reads from 290 ns, alternating between columns 0 and 1. Their
cell current is set by the source ``vicell`` (1 V = 1 uA), which the search
in ``benches/offset_search.inc`` moves over 5 +- 1 uA in six steps, one a
read.

.. list-table:: offset: figures
   :header-rows: 1

   * - figure
     - meaning
   * - offset_trimmed_ua
     - \|trip - 5 uA\| at the calibrated code
   * - offset_untrimmed_ua
     - the trip at code 16, reached by the DAC's nominal step, less its half
       step
   * - trip_trimmed_ua, trip_untrimmed_ua
     - the trips themselves
   * - trim_code
     - the calibrated code
   * - ibias_ua
     - VDDH current at t = 0

saturation
~~~~~~~~~~

The power-up search runs against a calibration cell of ``ical_ua`` (1.5 uA,
or 1.0 uA) against the 5 uA reference, CLK at 45 % duty, and no read
follows. The figures are taken from READY's rise to the end of the run at
340 ns.

.. list-table:: saturation: figures
   :header-rows: 1

   * - figure
     - meaning
   * - trim_sat
     - 1 if TRIM_SAT stays high from READY's rise to the end
   * - ready_cycles
     - cycles from the edge that starts calibration to READY's rise
   * - trim_code
     - the code at the end
   * - ibias_ua
     - VDDH current at t = 0

startup
~~~~~~~

Both supplies ramp from 0 V over ``ramp_us`` (1 or 100 us), VDDL
``vddl_delay_us`` after VDDH (before it when negative), with every node at
0 V and every input low. The run ends 20 us after the later ramp, and
``benches/figures.py`` reads ``startup.dat``.

.. list-table:: startup: figures
   :header-rows: 1

   * - figure
     - meaning
   * - settle_us
     - the latest of settle_ibias_us, settle_vref06_us and settle_vclamp_us
   * - settle_ibias_us, settle_vref06_us, settle_vclamp_us
     - from both supplies in range (VDDH 3.0 V, VDDL 1.08 V) until the VDDH
       current, VREF06 or VCLAMP stays within 1 % of its final value
   * - vddh_low_us, vddl_low_us
     - when VDDH reached 3.0 V and VDDL 1.08 V
   * - ivddh_final_ua, vref06_final_v, vclamp_final_v
     - the values at the end of the run

Sense-path benches
------------------

clamp
~~~~~

One erased read through the clamp path from the operating point: the bias,
clamp, reference branch, DAC at code 16, timer, the addressed column slice,
the row driver and line, the reference column and 31 more lines on DLH. The
sense amplifier is stood in for by its bias diode, its input gates and
20 fF on SAEN. STB, WLEN and the column select rise at 2 ns.

.. list-table:: clamp: figures
   :header-rows: 1

   * - figure
     - meaning
   * - vbl_erased_min_v, vbl_erased_max_v
     - lowest and highest voltage at the erased cell, from its row at 90 %
       to SAEN at 50 %
   * - vref06_v
     - VREF06 at the operating point

noise
~~~~~

The sense path after the equaliser opens, with the DAC at code 16, SAEN low
and the cell at the trip point, which a DC sweep of the cell current finds.
The result is an estimate from .noise (the datasheet's Noise section). The
sense window is 5 ns, the shortest t_sa - t_eq over the corners.

.. list-table:: noise: figures
   :header-rows: 1

   * - figure
     - meaning
   * - itrip_ua
     - cell current at SAIN = SAREF
   * - in_density_pa
     - input-referred density S_i at 10 MHz, pA/sqrt(Hz)
   * - split_mhz
     - f_n, where S_i has doubled from its 1 MHz value
   * - noise_window_na
     - S_i below f_n, integrated over the window
   * - noise_preamp_na
     - the preamplifier's output noise above f_n, referred back
   * - noise_rms_na
     - the two together
   * - snr_weak_db
     - 0.4 uA (an erased cell at 6 uA, less 5 uA and 0.6 uA of offset) over
       noise_rms_na

stability
~~~~~~~~~

The clamp loop is broken between VCLO and the gates on VCLAMP, with 1 GH
carrying DC and 1 F injecting, and T = -V(VCLO)/V(VCLAMP) is taken with
the addressed column on DL (read) and on DLH (idle). The bias loop is
broken at P1's gates on a second kv_bias, whose P1 and P1c are set to
mult 1e-9 while copies on PGI take their place and their gate capacitance
stays on PG, and T = -V(PG)/V(PGI). ``benches/figures.py`` reads the loop
gains.

.. list-table:: stability: figures
   :header-rows: 1

   * - figure
     - meaning
   * - pm_deg
     - worst phase margin of the clamp loop's two states
   * - ugf_mhz
     - its unity-gain frequency
   * - dc_gain_db
     - its loop gain at 1 Hz
   * - gain_margin_db
     - -20 log10 of the bias loop's largest loop gain

Verify trips and margin
-----------------------

``benches/verify/verify_bench.py`` (a command bench, one run a corner)
runs three decks (``benches/drift/drift.sp`` with
``benches/offset_search.inc``, as the offset bench): each calibrates the
channel and searches the trip over 5, 2.5 or 7.5 uA +- 1 uA with MODE 00,
01 or 10 held from the start (calibration runs at the read level whatever
MODE holds). It then runs ``benches/blocks/tb_margin.sp`` on the same
netlist. It prints read_trip_ua, verify_pv_trip_ua, verify_ev_trip_ua,
verify_error_ua (the larger distance of the two verify trips from 2.5 and
7.5 uA), margin_pv_ua and margin_ev_ua, and fails when a trip lies outside
its search's bracket.

``benches/blocks/tb_margin.sp`` holds SAIN and SAREF at VDDH - 1.25 V, sets
code 16 with HALF off, and takes three operating points of kv_dac: the read
level, program-verify and erase-verify. It prints margin_pv_ua and
margin_ev_ua (the trip's moves from the read's, both positive),
margin_imbalance_ua, margin_error_ua (the larger distance of the two from
2.5 uA) and ibdac_ua.

Model bench decks
-----------------

``benches/model/model_bench.py`` fills the decks' ``@FIELDS@`` and runs
them one at a time at the corner. The transistor read is compared with the
model, which runs in Icarus with parameters fitted from the block decks.

.. list-table:: model bench: decks
   :header-rows: 1

   * - deck
     - stimulus
     - figures
   * - timer.sp
     - one read from the operating point, CLK high 3-33 ns so that SAEN
       fires however late; reset at 1 ns, trim loaded (TRIM_LD high,
       TRIM_IN 10000)
     - t_stb_ns, t_eq_ns, t_sa_ns, t_saf_ns (CLK to STB, STB to EQH falling,
       STB to SAEN, STB falling to SAEN falling)
   * - sense.sp
     - the logic's outputs rise at 1 ns, column 0 joins DL, its row rises and
       STB starts the timer; two runs with the cell at 5.5 and 4.5 uA
     - r_sain_kohm, c_sain_ff and the residual, from SAREF - SAIN over the
       sense window
   * - dac.sp
     - sense nodes held at SAREF's idle level; codes 0, 31, 16, and 16 with
       HALF
     - step_ua, half_ua
   * - sa.sp
     - inputs at the idle level; nine reads of 15 ns, x = SAREF - SAIN ramped
       over 1.5-7.5 ns, SAEN 8-11.5 ns; x of -20 mV, then +-3, +-10, +-30 and
       +-500 mV
     - a_pre; t0_ns, tau_ns and v1_v of the latch's decision time
   * - read.sp
     - the read bench's channel reading column 0, its cell set 5 ns before
       each CLK rise (10 ns + k 40 ns)
     - the transistors' access times

Block benches
-------------

Each leaf has a short bench of its own in ``benches/blocks/``, run while
designing and, where a row reads it, in sign-off.

tb_bias
~~~~~~~

kv_bias drives the blocks' NMOS diodes through ammeters, and VREF06 is
loaded by the OTA's and the timer's gates. For the start-up VDDH ramps from
0 V over ``ramp_us`` (1 us, or 100 us).

.. list-table:: tb_bias: figures
   :header-rows: 1

   * - figure
     - meaning
   * - vref06_v
     - VREF06 at the operating point
   * - ibcl_ua, ibdac_ua, ibsa_ua, ibtim_ua
     - output currents
   * - idd_ua
     - VDDH current, outputs included
   * - icomp_pct
     - worst output change, pin at 0.5 V against 1.2 V
   * - isu_na, isk_pa
     - residual currents of the start-up injector and kick at the operating point
   * - settle_us
     - end of the ramp until VREF06 and the four currents stay within 1 %

tb_clamp
~~~~~~~~

kv_clamp with kv_ref, kv_dac and the column switches around one read column,
with IB and VREF06 ideal. Column 0 reads row 0 (erased) at 0 ns and row 1
(programmed) at 40 ns, the equaliser is released from 5 to 20 ns, and 31
more lines sit on DLH. It runs at codes 0 and 31 with HALF off, and each
figure carries the suffix _c0 or _c31.

.. list-table:: tb_clamp: figures
   :header-rows: 1

   * - figure
     - meaning
   * - dlh_dl_mv
     - DLH less DL at the end of the idle half (39 ns)
   * - vbl_erased_min_v, vbl_erased_max_v
     - lowest and highest bit-line voltage at the erased cell, from the row at 90 % to 11 ns
   * - dv_erased_mv
     - SAREF - SAIN at 11 ns, erased
   * - dv_prog_mv
     - SAIN - SAREF at 51 ns, programmed
   * - vbl_return_mv
     - column 0's bit line less DLH at 25 ns, 5 ns after it returns

tb_clamp_level
~~~~~~~~~~~~~~

kv_clamp with a PMOS diode on each sense node and its loop closed as at the
top, VCLAMP starting at VSS. An erased cell (10 uA) draws through a read-
switch copy, and 32 lines leak into DLH.

.. list-table:: tb_clamp_level: figures
   :header-rows: 1

   * - figure
     - meaning
   * - vbl_erased_v
     - the erased line, settled (10-12 us)
   * - vclamp_v
     - VCLAMP there
   * - idd_ua
     - VDDH current there

tb_colsw
~~~~~~~~

kv_colsw with WREN low and WBL at 0 V, as in the channel.

.. list-table:: tb_colsw: figures
   :header-rows: 1

   * - figure
     - meaning
   * - ron_ohm
     - read switch on, (V(BL) - V(DL)) / 15 uA with BL at 0.60 V
   * - ileak_pa
     - read switch off, DL at 0.60 V and BL at 0 V, the current leaving DL
   * - q_lsdrv_fc
     - charge onto DL's 150 fF as a kv_ls turns the read switch off and the hold switch on

tb_dac
~~~~~~

The code counts up, 20 ns a code, from sources through 1 kOhm, and HF rises
at 640 ns. The sense nodes sit at 1.8 V, then at 0.75 V, an erased read's
lowest.

.. list-table:: tb_dac: figures
   :header-rows: 1

   * - figure
     - meaning
   * - step_ua
     - mean step of I(SAIN) - I(SAREF) at 1.8 V
   * - dnl_lsb
     - worst step against that mean
   * - span_ua
     - code 31 less code 0
   * - half_ua
     - the HALF unit's current into SAREF, 300 ns after HF rises
   * - itot_ua
     - total of all 32 units
   * - monotonic
     - 1 when every step is positive
   * - code0_ua, code31_ua
     - I(SAIN) - I(SAREF) at the end codes
   * - step_low_ua, dnl_low_lsb
     - the same at 0.75 V
   * - sat_loss_pct
     - span lost from 1.8 V down to 0.75 V

tb_dac_dnl
~~~~~~~~~~

DC, with the code swept as a voltage (1 V a code) and HALF off. SAIN sits at
0.75 V and SAREF at the mirror diode's level.

.. list-table:: tb_dac_dnl: figures
   :header-rows: 1

   * - figure
     - meaning
   * - dnl_ua
     - worst \|step - mean step\| of I(SAIN) - I(SAREF)
   * - step_ua
     - the mean step
   * - monotonic
     - 1 when every step is positive
   * - itot_ua
     - current of the 31 steered units

tb_ls
~~~~~

IN is high from 2.1 to 7 ns through 1 kOhm, and each output carries 10 fF.

.. list-table:: tb_ls: figures
   :header-rows: 1

   * - figure
     - meaning
   * - out_rise_ns, out_fall_ns
     - IN to OUT, 50 % to 50 %
   * - outb_fall_ns, outb_rise_ns
     - IN to OUTB
   * - delay_max_ns
     - the worst of the four
   * - q_rise_fc, q_fall_fc, q_max_fc
     - charge from VDDH and VDDL together for each transition, and the larger
   * - istat_na
     - settled supply current, the larger of IN high and IN low

tb_ref
~~~~~~

The equaliser is open, and 15 fF of preamplifier gate loads each node. SAIN
is held at SAREF's voltage.

.. list-table:: tb_ref: figures
   :header-rows: 1

   * - figure
     - meaning
   * - err_pct
     - largest \|I(SAIN)/I(SAREF) - 1\| over 11, 13 and 15 uA, in %
   * - saref_v
     - SAREF at 13 uA, the diode's operating point

tb_sa
~~~~~

17 reads of +-20 mV to +-1 V at the input common modes vdd-1.7 and vdd-0.7
V. The signal is a current into the sense node's capacitance from the
equaliser's release until SAEN, and DOUT is expected to be 1 where SAIN
falls below SAREF.

.. list-table:: tb_sa: figures
   :header-rows: 1

   * - figure
     - meaning
   * - errors
     - wrong decisions, DOUT glitches, and reads whose StrongARM has not decided 2 ns after SAEN
   * - t_dec_ns
     - worst SAEN 50 % to DOUT 50 %
   * - gain
     - preamplifier differential gain, the lower of the two common modes
   * - vout_cm_v
     - preamplifier output common mode at the lower input common mode
   * - vout_max_v
     - highest preamplifier output over the run
   * - cin_ff
     - SAIN input capacitance at 10 MHz
   * - i_avg_ua
     - average current from VDDH and VDDL, IB included
   * - vos_mv
     - preamplifier input-referred offset, non-zero only in a mismatch run

tb_sa_gain
~~~~~~~~~~

SAEN is low, and the inputs come through 20 kOhm and 60 fF, the mirror
nodes' impedance.

.. list-table:: tb_sa_gain: figures
   :header-rows: 1

   * - figure
     - meaning
   * - gain
     - OP - ON over SAIN - SAREF at 10 kHz, the lower of the common modes vdd-1.7 and vdd-0.7 V
   * - vout_cm_v
     - preamplifier output common mode at the lower input common mode

tb_timer
~~~~~~~~

kv_timer fed by kv_bias over four 40 ns cycles, STB at 50, 45, 55 and 50 %
duty. Delays are taken 50 % to 50 % at the timer's pins.

.. list-table:: tb_timer: figures
   :header-rows: 1

   * - figure
     - meaning
   * - t_eq_ns
     - STB rise to EQ fall, last cycle
   * - t_sa_ns
     - STB rise to SAEN rise, last cycle
   * - t_sa_spread_ns
     - largest less smallest t_sa over the four cycles, the first from idle
   * - t_eqr_ns
     - STB fall to EQ rise, worst cycle
   * - t_saf_ns
     - STB fall to SAEN fall, worst cycle
   * - itimer_ua
     - VDDL current of the timer plus IBTIM over the 45 % and 55 % cycles

tb_wldrv
~~~~~~~~

IN is high from 2.1 to 12 ns through 1 kOhm, into one row's line of 512 fF
over 8 kOhm in 8 segments.

.. list-table:: tb_wldrv: figures
   :header-rows: 1

   * - figure
     - meaning
   * - wl_rise_ns, wl_fall_ns
     - WL edges at the pin, 10-90 %
   * - delay_rise_ns, delay_fall_ns
     - IN to WL at the pin, 50 % to 50 %
   * - far_rise_ns, far_fall_ns
     - edges at the line's far end
   * - far_delay_rise_ns, far_delay_fall_ns
     - IN to the far end
   * - q_pulse_pc
     - charge from both supplies over one pulse
