Kavrel read channel: datasheet
==============================

Kavrel is a self-calibrating read channel for one local data-line group of an
embedded non-volatile memory array, on IHP SG13G2 (`ihp-sg13g2`). One channel
serves 32 bit lines of 512 cells, a calibration bit line and a reference bit
line, and reads one cell a cycle at 25 MHz.

- Local data-line sensing with no bit-line precharge: a replica-biased clamp
  holds the selected bit line at 0.6 V and passes the cell's current to a
  current-mode sense amplifier.
- A reference cell sets the trip point through a 1:1 PMOS mirror; erased
  cells (10 uA) read 1, programmed cells (1 uA) read 0.
- A 5-bit current DAC between the two sense nodes, set at power-up by a
  successive-approximation search on a reference cell, trims the channel's
  offset in seven clock cycles.
- Every unaddressed bit line sits on a held line, DLH, at the level a cell
  at the trip point holds it to in a read, so no line floats however long a
  burst on another column, and a read near the trip point does not wait for
  its line to settle. The trim so holds over temperature and supply.
- TRIM_SAT reports a search that ended at either end of the trim's range.
- Program-verify and erase-verify reads (MODE) move the trip 2.5 uA below
  and above the reference cell's current for the array's write loop.
- Supplies VDDH 3.0-3.6 V (sg13_hv devices) and VDDL 1.08-1.32 V (logic,
  latch, timer); -40 to 85 C.

Every figure below names the run that made it and says whether it comes
from the extracted core (the whole channel, with kv_clamp, kv_ref, kv_dac and
kv_sa extracted from their layouts, capacitance only, and the other leaves'
schematics with estimated wire loads), from the model, or from the routed
logic.

Block diagram
-------------

::

   BL0..31, BLCAL -[kv_colsw: hold switch]- DLH - Mch (kv_clamp: follower on VCLAMP) + bleed
                  -[kv_colsw: read switch]-+                          VDDH
                                           |DL - Mcc - SAIN <- Mpm + kv_ref: PMOS mirror 1:1 + Mpd - SAREF
   bleed 6 uA -----------------------------+  (kv_clamp)      +- EQ (hv PMOS) ----------------+
   BLREF -[kv_colsw: read switch, always on]- DLREF - Mcr ----+-------------------------------+
   bleed 6 uA               VCLAMP <- OTA <- replica: read-switch copy + Mrep <- VREF06 <- kv_bias
   kv_dac: C units into SAIN, 31 - C into SAREF: (C - 15.5) x 0.25 uA on the cell side;
           verify margin: 20 units, 10 a side in a read, all 20 on one side in a verify read
                                            |
        SAIN, SAREF -> kv_sa: preamp (VDDH) -> StrongARM (VDDL) -> SR latch -> DOUT
        CLK RST_N RD A[4:0] TRIM_LD TRIM_IN[4:0] MODE[1:0] -> kv_ctrl (SystemVerilog)
             -> SEL[31:0] SELCAL SELREF_N WLREN_N WLCEN WLEN STB HALF_N TRIM_S READY TRIM_SAT
                MARGIN_A_N MARGIN_B
        STB -> kv_timer (VREF06 / R into MIM ramps) -> EQ release, SAEN
        1.2 V -> 3.3 V: kv_ls;   WLREF, WLCAL (and the array's row): kv_wldrv

Leaf cells (``cells/``): kv_bias (beta multiplier on npn13G2 units and rppd,
VREF06 = 0.60 V, the blocks' bias currents, start-up), kv_ls (level
shifter), kv_wldrv (row driver), kv_colsw (read, hold and write switches),
kv_clamp (clamp followers Mcc and Mcr, hold follower Mch, replica leg, OTA,
bleeds), kv_ref (mirror load and PMOS equaliser), kv_dac (trim DAC and the HALF
unit), kv_sa (preamplifier, StrongARM latch, SR latch, DOUT driver),
kv_timer (EQ and SAEN). The logic is ``rtl/kv_ctrl.sv``; ``cells/kavrel.spice``
joins them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDDH, VDDL, VSS
     - supply
     - 3.3 / 1.2 / 0 V
     - independent supplies; VDDH 3.0-3.6 V, VDDL 1.08-1.32 V
   * - CLK
     - in
     - VDDL
     - 25 MHz, 45-55 % duty; its rising edge starts a read, DOUT is sampled
       by the calibration on its falling edge
   * - RST_N
     - in
     - VDDL
     - low: reset (asynchronous); its release, sampled on CLK's rise,
       starts calibration
   * - RD, A[4:0]
     - in
     - VDDL
     - read request and column, set up before CLK's rise; A is taken while
       CLK is low
   * - MODE[1:0]
     - in
     - VDDL
     - level of the next read, sampled on CLK's fall: 00 read, 01
       program-verify (trip 2.5 uA), 10 erase-verify (trip 7.5 uA), 11 read
   * - TRIM_LD, TRIM_IN[4:0]
     - in
     - VDDL
     - test port: load a trim code instead of the search
   * - DOUT
     - out
     - VDDL
     - read data, 1 = erased (more current than the reference); changes
       once a read and holds
   * - READY, TRIM[4:0]
     - out
     - VDDL
     - calibration done; the trim code
   * - TRIM_SAT
     - out
     - VDDL
     - the search ended at code 0 or 31 with its last trial pointing
       outward: the offset may lie beyond the trim's reach; valid when READY
       rises, low in reset and after TRIM_LD
   * - WLEN
     - out
     - VDDL
     - row timing for the array's row decoder (the selected row is on while
       it is high)
   * - BL[31:0], BLCAL, BLREF
     - inout
     - at most 0.7 V
     - bit lines of the group, its calibration and reference columns
   * - WLREF, WLCAL
     - out
     - VDDH
     - select lines of the reference and calibration cells
   * - WREN
     - in
     - VDDH
     - write-switch enable, held low (writing is outside the channel)

Operation
---------

Power-up and reset
   kv_bias starts from zero through its start-up branch; VREF06 and VCLAMP
   settle within the start-up time below, counted from the later of VDDH
   reaching 3.0 V and VDDL reaching 1.08 V. Hold RST_N low until then.
   Ramp VDDL together with VDDH or ahead of it, and never hold VDDH up
   while VDDL is below its range, at power-down too. While VDDH is up and
   VDDL is not, IBTIM charges kv_timer's ramp and dump nodes to VDDH,
   beyond the 1.6 V rating of the low-voltage devices on them (VDS_MAX and
   VGS_MAX of the kit's sg13_lv models). In
   reset TRIM = 10000, every read switch is open and every hold switch
   closed (every bit line on DLH), EQ is on, SAEN low, READY low, and the
   reference row is on, so the reference side is settled before
   calibration. Every output of the logic is 0 in reset.

Calibration
   From the CLK rise that samples RST_N high: seven cycles of reads of the
   calibration column, whose cell is a reference cell, against the
   reference column. Cycle 1 settles (no decision); cycles 2-6 are the five
   trials of the search, MSB first; cycle 7 settles the final code. During
   the trials the HALF unit adds 0.125 uA to the reference side, so the
   final code leaves a residual within half a step instead of a whole one.
   The logic samples DOUT on CLK's fall and changes TRIM only then, so the
   DAC settles in the idle half. READY rises at the end of cycle 7.
   TRIM_LD high at a rising edge ends calibration at once; while high, each
   falling edge loads TRIM_IN.

Calibration status
   TRIM_SAT rises with the last trial when the search ends at code 31 with
   DOUT low or at code 0 with DOUT high: the channel's offset, or the
   calibration cell's distance from the reference cell, lies beyond the
   trim's reach of 3.875 uA, and every read trips off the reference by the
   excess. READY still rises in cycle 7. TRIM_SAT is low after a good
   search, in reset and while a code is loaded through TRIM_LD. A host that
   sees it high should treat the calibration or reference column as
   suspect.

Recalibration
   The code found at power-up holds over the whole temperature and supply
   range: calibrated at one end (-40 C, 3.0 V, 1.08 V) and read at the other
   (85 C, 3.6 V, 1.32 V), or the reverse, the offset stays within the
   drift figure in the table below. Recalibrate (RST_N low for at least one
   CLK cycle, then seven cycles to READY) after every power-up, after the
   calibration or reference cells are rewritten, and when TRIM_SAT is high
   after a rewrite of those cells. A change of temperature or supply within
   their ranges needs no recalibration: the drift below, added to the
   trimmed offset over the mismatch run, stays inside the offset limit of
   0.6 uA (0.234 uA each at worst; five mismatch samples of the drift in
   ``doc/trim_drift.rst``). An application that needs the offset nearer the
   trimmed residual recalibrates after the part's temperature has moved
   across most of its range.

Read
   RD high at CLK's rise reads column A. For the CLK-high half the addressed
   bit line moves from DLH onto DL (read switch on, hold switch off), the
   array's row rises with WLEN, and the strobe starts kv_timer, which
   releases the equaliser at t_eq and fires SAEN at t_sa. The cell's current
   less the mirrored reference current charges SAIN; the preamplifier and
   the StrongARM latch decide; the SR latch sets DOUT, which holds until the
   next read's decision. At CLK's fall the line returns to DLH, EQ closes
   and the latch resets. Every read, calibration reads included, is the same
   switch event, so the calibration trims it along with the offset.

Standby
   RD low at CLK's rise: no strobe, no select, every bit line on DLH; the
   bias and the clamp stay on, so the next read (of any column) is an
   ordinary read.

Verify reads
   MODE[1:0] sets the level of the next read. It is sampled at the CLK
   fall ahead of the read, so the trip moves in the idle half, as the trim
   does, and is settled at the read's rise. The margin is a current of
   2.5 uA on the sense nodes, 20 units of the trim DAC's 0.125 uA unit,
   half on each node in a read and all on one side in a verify read; the
   mirror stays 1:1. Calibration runs at the read level whatever MODE
   holds.

   .. list-table::
      :header-rows: 1

      * - MODE
        - Read
        - Trip
        - A cell passes when DOUT is
      * - 00, 11
        - read
        - the reference cell's current (5 uA)
        - (1 erased, 0 programmed)
      * - 01
        - program-verify
        - 2.5 uA below it
        - 0
      * - 10
        - erase-verify
        - 2.5 uA above it
        - 1

   A write controller applies a program pulse to the cell through the
   array's own write path, then reads the cell with MODE 01 at the next
   cycle and repeats both until DOUT is 0; an erase loop reads with MODE 10
   until DOUT is 1. MODE returns to 00 for the array's normal reads. A
   verify read is an ordinary read in every other respect: any column, in
   a burst or after standby, with the same access time. The verify trips
   follow the margin's current, which is set by kv_bias's rppd resistor and
   so moves with its corner (verify trips and margin in the table below,
   the margin over the whole range in the kv_dac section).

Timing
------

``timing_read.png``: two reads of the read bench at tt, an erased cell and
then a programmed one on column 0 (clock, the array's row, the selected bit
line, SAEN, DOUT). ``timing_calibration.png``: the calibration of the same
run (clock, DOUT, the trim code, READY).

.. image:: timing_read.png

.. image:: timing_calibration.png

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock
     - 40 ns (25 MHz), high 45-55 % of the period
   * - RD, A, TRIM_LD, TRIM_IN set up before CLK's rise
     - A is taken while CLK is low, RD and TRIM_LD at the rise: stable from
       CLK's fall to its rise
   * - MODE set up before CLK's fall
     - half a cycle ahead of the read: MODE is sampled at the CLK fall that
       precedes the read's rise. It must be settled 8 ns after the CLK rise
       before that fall (10 ns ahead of the fall at 45 % duty) and held until
       the next rise, as the flow times it; the setup slack from MODE to the
       margin registers is then 10.25 ns at 45 % duty (slow Liberty, 5 %
       derate; flow run of 2026-12-21 with the MODE port)
   * - DOUT valid after CLK's rise
     - the access time below (at most 17 ns by design, so that the search
       samples it on CLK's fall at the shortest high half, 18 ns); with DOUT
       at 17 ns the logic's setup slack from DOUT to the trim register is
       0.87 ns at 45 % duty and 2.87 ns at 50 % (the same run)
   * - Calibration
     - 7 cycles from the CLK rise that samples RST_N high to READY
   * - Start-up
     - RST_N low until the supplies and the bias have settled (below)

Electrical characteristics
--------------------------

.. begin: generated by doc/datasheet.py (characteristics)

From the clean-clone CI run of 2026-12-21 22:12 UTC (commit d87d644). Min and max are over the conditions named; typical is tt, or the median of the mismatch samples. Source: the bench, and whether the figure comes from the extracted core (kv_clamp, kv_ref, kv_dac and kv_sa extracted from their layouts, the other leaves' schematics), the model or the routed logic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Access time, erased cell (10 uA)
     - CLK rise to DOUT, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 11
     - 12.4
     - 14.7
     - ns
     - read, extracted core
   * - Access time, programmed cell (1 uA)
     - CLK rise to DOUT, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 11
     - 12.5
     - 14.8
     - ns
     - read, extracted core
   * - Bit-line voltage, erased cell, sense window
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 0.57
     - -
     - 0.602
     - V
     - read, extracted core
   * - Bit-line voltage, erased cell, sense window
     - ss_cold and ff_hot, 30 mismatch samples each
     - 0.567
     - -
     - 0.621
     - V
     - clamp, extracted core
   * - Input-referred offset before trim, magnitude
     - tt, 30 mismatch samples
     - -
     - 0.391
     - 1.36
     - uA
     - offset, extracted core
   * - Input-referred offset after trim, magnitude
     - tt, 30 mismatch samples
     - -
     - 0.0156
     - 0.234
     - uA
     - offset, extracted core
   * - Input-referred offset after trim, calibrated at one end of the range and read at the other
     - -40 C, 3.0 V, 1.08 V against 85 C, 3.6 V, 1.32 V, both ways, tt, typical devices
     - -
     - 0.203
     - -
     - uA
     - drift, extracted core
   * - Calibration
     - read cycles from reset release to READY, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - -
     - 7
     - 7
     - cycles
     - read, extracted core
   * - Start-up, 1 us ramps
     - both supplies in range to the bias settled within 1 %, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - -
     - 3.26
     - 3.91
     - us
     - startup, extracted core
   * - Start-up, 100 us ramps
     - both supplies in range to the bias settled within 1 %, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - -
     - 0
     - 1.83
     - us
     - startup, extracted core
   * - Start-up, VDDL 10 us first
     - both supplies in range to the bias settled within 1 %, 1 us ramps, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - -
     - 3.26
     - 3.92
     - us
     - startup, extracted core
   * - VREF06 after start-up
     - 1 us and 100 us ramps, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 0.5986
     - 0.5999
     - 0.6005
     - V
     - startup, extracted core
   * - VDDH current after start-up, in reset
     - 1 us and 100 us ramps, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 73.1
     - 78.8
     - 86
     - uA
     - startup, extracted core
   * - Program-verify trip (MODE 01)
     - trip searched after calibration, MODE held, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 1.98
     - 2.52
     - 2.73
     - uA
     - verify, extracted core
   * - Erase-verify trip (MODE 10)
     - trip searched after calibration, MODE held, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 7.27
     - 7.55
     - 7.61
     - uA
     - verify, extracted core
   * - Verify margin's distance from 2.5 uA
     - tt, 30 mismatch samples
     - -
     - -
     - 0.0696
     - uA
     - tb_margin, extracted core
   * - Access time, verify reads
     - CLK rise to DOUT, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - -
     - 12.5
     - 14.8
     - ns
     - read, extracted core
   * - Phase margin, clamp loop
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 66.6
     - 68.6
     - -
     - deg
     - stability, extracted core
   * - Supply current, analog (VDDH + VDDL)
     - 32 reads at 25 MHz, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 88.8
     - 96.8
     - 108
     - uA
     - pattern, extracted core
   * - Supply current, logic (VDDL)
     - 32 reads at 25 MHz, typical Liberty
     - -
     - 21.2
     - -
     - uA
     - flow, routed logic
   * - Supply current, analog and logic
     - tt
     - -
     - 118
     - -
     - uA
     - pattern and flow
   * - Input-referred noise current (estimate)
     - sense window, tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 22
     - 23.2
     - 24.6
     - nA rms
     - noise (.noise), extracted core
   * - Model access time against transistors
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - -
     - 0.248
     - 0.47
     - %
     - model, model and extracted core
   * - Logic slack, slow Liberty (5 % derate)
     - 25 MHz, 50 % duty, routed
     - 0.254
     - -
     - -
     - ns
     - flow, routed logic
   * - Logic slack, fast Liberty (5 % derate)
     - 25 MHz, 50 % duty, routed
     - 0.106
     - -
     - -
     - ns
     - flow, routed logic
   * - Logic slack, slow Liberty (5 % derate)
     - 25 MHz, 45 % duty, routed
     - 0.254
     - -
     - -
     - ns
     - flow, routed logic
   * - Logic slack, fast Liberty (5 % derate)
     - 25 MHz, 45 % duty, routed
     - 0.106
     - -
     - -
     - ns
     - flow, routed logic
   * - Logic slack, slow Liberty (5 % derate)
     - 25 MHz, 55 % duty, routed
     - 0.254
     - -
     - -
     - ns
     - flow, routed logic
   * - Logic slack, fast Liberty (5 % derate)
     - 25 MHz, 55 % duty, routed
     - 0.106
     - -
     - -
     - ns
     - flow, routed logic
   * - Setup slack, DOUT at 17 ns to the trim register, slow Liberty
     - 25 MHz, 45 % duty, routed
     - 0.874
     - -
     - -
     - ns
     - flow, routed logic
   * - Setup slack, DOUT at 17 ns to the trim register, fast Liberty
     - 25 MHz, 45 % duty, routed
     - 0.961
     - -
     - -
     - ns
     - flow, routed logic

Over the whole operating range, every process at -40 and 85 C with the supplies at both
ends (generated by doc/range.py from 27 read bench runs (extracted core) of 2026-12-21 at commit 828159d, one a condition; typ is tt, 27 C, 3.3 V, 1.2 V): the read bench on the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - at
     - Typ
     - Max
     - at
     - Unit
   * - Access time, erased cell (10 uA)
     - 10.8
     - ff bcs, -40 C, 3.6 V, 1.08 V
     - 12.5
     - 14.6
     - ss wcs, -40 C, 3.0 V, 1.08 V
     - ns
   * - Access time, programmed cell (1 uA)
     - 10.9
     - ff bcs, -40 C, 3.6 V, 1.08 V
     - 12.5
     - 14.7
     - ss wcs, -40 C, 3.0 V, 1.08 V
     - ns
   * - Bit-line voltage, erased cell, sense window, lowest
     - 0.5689
     - ss wcs, 85 C, 3.0 V, 1.32 V
     - 0.5738
     - 0.5797
     - ff bcs, -40 C, 3.6 V, 1.08 V
     - V
   * - Bit-line voltage, erased cell, sense window, highest
     - 0.597
     - ss wcs, -40 C, 3.0 V, 1.08 V
     - 0.5999
     - 0.6026
     - ff bcs, -40 C, 3.6 V, 1.08 V
     - V
   * - Wrong reads, erased cell at 10 uA
     - 0
     - all
     - 0
     - 0
     - all
     - reads
   * - Wrong reads, erased cell at 6 uA
     - 0
     - all
     - 0
     - 0
     - all
     - reads

Areas of the drawn leaves (their own sign-off runs beside the clean-clone CI run of 2026-12-21 22:12 UTC (commit d87d644)):

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Verdict
   * - kv_clamp
     - 4377
     - SIGNOFF PASS
   * - kv_ref
     - 568
     - SIGNOFF PASS
   * - kv_sa
     - 699
     - SIGNOFF PASS
   * - kv_dac
     - 4798
     - SIGNOFF PASS

.. end: generated by doc/datasheet.py (characteristics)

Curves
------

Access time against cell current (``make sweep``; ``sweep.png`` and
``sweep.csv`` name their run): the model at the five corners, with its
parameters fitted at each corner, and transistors at tt. Near the 5 uA
reference the signal vanishes and the latch takes longer; where it reads
wrong or too late, the record says so.

.. image:: sweep.png

Offset before and after trim over the 30 fixed-seed mismatch samples at tt
(offset bench, extracted core):

.. image:: offset_trim.png

The bit-line voltage over the sense window at each corner, and over 30
mismatch samples at ss_cold and ff_hot (read and clamp benches, extracted
core):

.. image:: clamp_corners.png

Average supply current over 32 reads at 25 MHz with the column changing at
every read (pattern bench, extracted core), and the logic's current from the
flow's power report at typical, with the activity of the logic bench's reads:

.. image:: supply_current.png

Noise
-----

The noise bench (``benches/noise.sp``) holds the sense path in the state a
read leaves it in after EQ opens, sets the cell current to the trip point,
and takes from ngspice's ``.noise`` the input-referred noise current density
S_i(f) (from the cell's source) and the output density S_o(f) (at the
preamplifier's output). A read integrates the difference current on the
sense node over the window T = t_sa - t_eq (5.4 ns at ff_hot to 7.2 ns at
ss_cold in tb_timer; the bench takes 5 ns at every corner, the shortest
window and so the most noise), and the latch samples the preamplifier's
output at SAEN. The estimate is

   i_rms^2 = integral from 0 to f_n of S_i(f) sinc^2(pi f T) df
             + integral above f_n of S_o(f) df / G^2

where G is the window's gain from cell current to preamplifier output, and
f_n is where S_i has doubled from its value at 1 MHz: below it the sense
node's own sources dominate and are integrated by the window, above it the
preamplifier's noise, referred back through a falling gain, takes over and
reaches the latch directly. It is an estimate: ngspice has no periodic noise
analysis and its transients are noiseless; the equaliser's kT/C at release,
the latch's own noise and noise below 1 kHz are not in it. The table above
gives it at the five corners, against the weakest read the channel is held
to (an erased cell at 6 uA against 5 uA, less the trimmed offset's limit,
0.4 uA): the row sense_noise asks for at least 7 sigma.

Model
-----

``model/kavrel_model.sv`` is a real-number SystemVerilog model of the
channel's analog part, driven by the logic:

- dI = Icell - Iref - Ios + STEP (TRIM_S + 1/2) - HALF IHALF + (STEP / 2) (2 n - 20),
  with n the margin units on SAIN (10 in a read, 20 in program-verify, 0 in
  erase-verify)
- dV = A_PRE dI R (1 - exp(-(t_sa - t_eq) / (R C)))
- t_latch = t_0 + tau ln(V_1 / \|dV\|); access = t_stb + t_sa + t_latch
- a read is wrong where the sign of dV is; a decision that comes after the
  latch resets is lost.

The model bench (``benches/model/``) fits its parameters at each corner
from block benches (the timer, the sense node, the preamplifier, the latch,
the DAC) and compares its access times with a short transistor read of the
extracted core at the same corner, with the trim loaded through TRIM_LD:
four reads, then program-verify of 4.0 uA, erase-verify of 6.0 and 10 uA
and program-verify of 1.0 uA. The row model_access in the table above is
the largest magnitude of their difference.

Design
------

.. begin: design of the blocks

Each block is a hand-written SPICE subcircuit in ``cells/``, with the reason
for each size beside its device; ``cells/kavrel.spice`` joins them. Unless
another run is named, a block's figures below are from its block bench at
the five corners (``signoff sim signoff/kavrel.toml tb_NAME --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot``, 2026-12-21), with kv_clamp, kv_ref,
kv_dac and kv_sa extracted from their layouts and the other leaves as
schematics. tb_ref and tb_clamp_level are from the drawn leaves' own
sign-off runs of the same day (``signoff run signoff/kv_ref.toml``,
``signoff/kv_clamp.toml``), on the extracted leaf at the five corners.

kv_bias: bias and reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A beta multiplier with bipolar degeneration, on VDDH. The NMOS pair N1/N2
forces V(A) = V(B) and the PMOS mirror forces equal branch currents I, so

- I = VBE1/R3 + VT ln(30)/R1, a CTAT and a PTAT share that make it flat
  over temperature;
- VREF06 = (I/2) R4 = (R4/2R3) VBE1 + (R4/2R1) VT ln(30) = 0.60 V.

Both are ratios of one resistor type (rppd) and one bipolar (npn13G2), so
the rppd corners move the currents but not VREF06. The bipolars are
diode-connected npn13G2 with self-heating off; the kit's pnpMPA stalled long
runs (doc/notes/kv_bias_pnp_model.md). The emitter ratio N = 30 comes from
Nx: Q1 is eight Nx=1 units and Q2 twenty-four Nx=10 units, each its own
instance, since the kit draws one IS mismatch per instance whatever its Nx
or m; the dVBE error reaches VREF06 times R4/2R1 = 2.67. Every output is a
cascoded copy of a 1 uA PMOS unit, sourcing current into the next block's
NMOS diode; IBTIM is a copy of the R4 current, VREF06/R4.

Start-up: a weak pull-up holds SG one VBE and one VGS above VSS; the
injector XNsu feeds node A until V(A) nears VBE1, and the kick XNk pulls PG
and GN together until GN nears its operating value. Both then sit below
their thresholds. The block's one loop, PG -> P1 -> GN -> N2 -> PG, is
positive feedback below unity gain at every frequency, so its figure is a
gain margin (doc/notes/kv_bias_loop.md).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Current or level (tt)
   * - VDDH, VSS
     - supply
     - 17.4 uA from VDDH, outputs included
   * - VREF06
     - out
     - 0.60 V, 0.6 pF MIM on the pin
   * - IBCL, IBSA, IBTIM
     - out, into an NMOS diode
     - 2 uA each (clamp, sense amplifier, timer)
   * - IBDAC
     - out, into an NMOS diode
     - 1 uA (trim DAC)

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - VREF06
     - 0.5986-0.6005 V
     - tb_bias, five corners
   * - VREF06 mismatch
     - sigma 4.5 mV (Q1's eight instances 3.5 mV of it)
     - tb_bias, tt, 30 samples (doc/notes/kv_bias.md)
   * - IBCL, IBSA, IBTIM
     - 1.84-2.20 uA
     - tb_bias, five corners
   * - VDDH current
     - 15.9-19.2 uA
     - tb_bias, five corners
   * - Output change, pin from 0.5 V to 1.2 V
     - 0.021 % at most
     - tb_bias, five corners
   * - Start-up after a 1 us ramp
     - 2.2-3.9 us
     - tb_bias, five corners
   * - Injector and kick left on at the operating point
     - 0.35-3.0 nA and 56 pA at most
     - tb_bias, five corners
   * - Loop gain margin
     - 7.3-7.9 dB (loop gain 0.40-0.43)
     - stability, doc/results.rst

kv_ls: level shifter
~~~~~~~~~~~~~~~~~~~~

IN (VDDL levels) to OUT and its complement OUTB (VDDH levels). An lv
inverter makes INB; two hv NMOS pull-downs, gated at VDDL levels only, flip
a weak cross-coupled hv PMOS pair, with no static path in either state.
The sizes are set at sf_cold, slow NMOS at VDDL = 1.08 V against fast PMOS at
VDDH = 3.6 V: there the 3 um pull-down sinks about 130 uA against the
0.3/0.5 pull-up's 70 uA (doc/notes/kv_ls.md). The channel holds 43 of them:
33 column slices, the reference select, the five code bits, HALF, EQ and
the verify margin's two groups.

.. list-table::
   :header-rows: 1

   * - Figure (10 fF on each output)
     - Value
   * - Delay, IN to OUT or OUTB, worst edge
     - 0.60-1.02 ns
   * - Charge a transition from both supplies
     - 118 fC at most (sf_cold)
   * - Static current
     - 4.4 nA at most (ff_hot)

kv_wldrv: row driver
~~~~~~~~~~~~~~~~~~~~

IN (VDDL) to WL (VDDH), non-inverting: a shifter as kv_ls, a sizing
inverter, a strong output inverter and 550 ohm of rppd in series. The same
cell drives the reference and calibration rows and stands for the array's
row driver, so its WL edge is set to 1-2 ns at every corner rather than
made fast: the output devices (250-460 ohm on) are small beside the
resistor, which moves only +-10 % over the corners (doc/notes/kv_wldrv.md).
The bench's line is 512 fF over 8 kOhm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - WL edge at the pin, 10-90 %
     - 1.21-1.73 ns
   * - IN to WL at the pin, 50 %
     - 0.57-1.02 ns
   * - Edge at the line's far end
     - 4.47-4.70 ns

kv_colsw: column switches
~~~~~~~~~~~~~~~~~~~~~~~~~

Three hv NMOS switches of one size, 2.5/0.45 um, on a bit line BL: the read
switch to DL (gate SEL), the hold switch to DLH (gate SELB) and the write
switch to WBL (gate WREN, held low in the channel). The hold switch is the
read switch's size so that its turn-off charge on BL cancels the read
switch's turn-on charge (doc/notes/switch_event_kick.md).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Read switch Ron, BL at 0.60 V, 15 uA
     - 504-892 ohm (fs_hot highest)
   * - Off leakage from DL, BL at 0 V
     - 20 pA at most (ff_hot)
   * - Charge onto DL's 150 fF as a kv_ls moves the line onto DLH
     - -4.8 to -7.5 fC

kv_clamp: bit-line clamp
~~~~~~~~~~~~~~~~~~~~~~~~

The followers Mcc (DL to SAIN) and Mcr (DLREF to SAREF) hold the data lines,
and so the selected bit line, near 0.6 V with their gates on VCLAMP. A
replica leg sets VCLAMP: a copy of the reference branch's diode, Mrep (as
Mcc), a copy of the read switch with its gate on VDDH, and a sink of 10 uA;
the OTA, a symmetrical PMOS-input stage with a 1 pF dominant-pole MIM on
its output VCLO, drives VCLAMP until the replica's bit-line node RBL equals
VREF06. The replica carries the 6 uA bleed and 4 uA, which centres the
erased line's window, from its idle level to its settled level, on VREF06
(doc/notes/clamp_window_centre.md). Bleeds of 6 uA on DL and DLREF keep
the followers on between reads. The hold follower Mch, half of Mcc, holds
DLH, and every unaddressed bit line with it, on a 7 uA bleed: at 14/11 of
Mcc's current density in a read at the trip point (6 uA of bleed and 5 uA
of cell), so that a line arriving on DL is where a 5 uA cell holds it, less
about the charge that DL brings down from its own idle level. The line's
charge then does not flow in the sense window of a read near the trip,
and the trip holds over temperature (doc/notes/trim_drift.md). A PMOS diode
at Mpd's current density puts Mch's drain where Mcc's sits. VCLO and VCLAMP are joined at the top and apart in
the cell so that a bench can break the loop.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Erased bit line over the sense window
     - 0.571-0.621 V; over mismatch 0.565-0.638 V
     - read, clamp (doc/results.rst)
   * - Erased line settled, VREF06 at 0.6 V
     - 0.576-0.581 V, VCLAMP 1.33-1.51 V
     - tb_clamp_level
   * - DLH less DL at the end of the idle half
     - -34.7 to -45.5 mV (codes 0 and 31): DLH at the trip level, DL at its
       idle level
     - tb_clamp
   * - Clamp loop: phase margin, unity-gain frequency
     - 66.8-70.0 deg, 0.79-1.09 MHz
     - stability (doc/results.rst)
   * - OTA output VCLAMP
     - 1.33-1.50 V
     - startup (doc/results.rst)

kv_ref: reference branch
~~~~~~~~~~~~~~~~~~~~~~~~

Mpd, a diode on SAREF, takes the reference side's current (reference cell
5 uA, bleed 6 uA, the DAC's leg and half of the verify margin in a read,
12-16 uA, up to 17.5 uA in erase-verify) and Mpm copies it 1:1 into
SAIN, where the cell side's current is taken away; the difference charges
SAIN once EQ opens:

   V(SAREF) - V(SAIN) = (Icell - Iref) (t_sa - t_eq) / C_SAIN

C_SAIN is the junctions, Mcc, the preamplifier's input and a 40 fF MIM:
about 80 fF by the devices' estimate, 127-155 fF over the five corners as
the model bench fits it near the trip point on the extracted core (model
runs of 2026-12-21; at tt 144 fF, so 1 uA over the 6.0 ns window gives about
42 mV). The same MIM on SAREF keeps the two nodes alike for the equaliser's
release. The mirror's long
devices (W*L 24 um2, ratio sigma near 0.5 %) are interdigitated with a
dummy at each end; W/L = 2 keeps SAREF 1.70-2.42 V above VSS at 13 uA
(tb_ref), where Mcc stays saturated and the preamplifier's pair works. The equaliser is an hv
PMOS, about 3 kOhm near 2 V, on EQB (VDDH levels, from a kv_ls); EQB low
shorts SAIN to SAREF. It has no NMOS half: at 3.0 V an NMOS there is near
its threshold, so its share of the release charge came and went with VDDH
and moved the trip by 0.22 uA a volt (doc/notes/trim_drift.md).

The mirror's copy error at 11-18 uA, SAIN held at SAREF's voltage, is
0.00018 % at most (tb_ref, row mirror_copy, at most 1 %; kv_ref's own
sign-off run of 2026-12-21 at the five corners); its mismatch is the offset
bench's to show.

kv_dac: trim DAC and verify margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Unit sinks of 0.125 uA (hv NMOS 0.5/16 um), mirrored from an 8-unit diode
on IBDAC (1 uA), in groups of 1, 2, 4, 8 and 16, one instance each so that
each group's mismatch draw has its area's statistics. No unit turns off:
code bit Tk steers group k to SAIN, its complement TkB to SAREF, whose
share the mirror copies into SAIN, so code C gives

   cell side - reference side = (2C - 31) x 0.125 uA = (C - 15.5) x 0.25 uA

The HALF unit adds 0.125 uA to SAREF while HF is high and goes into VDDH
while HFB is high. The code acts on the sense nodes only, not on the data
lines or the clamp. The units stay saturated down to about 0.4 V at their
drains; the switch on the conducting side follows its sense node from
0.75 V, an erased read's lowest SAIN.

The verify margin is 20 more units of the same device on the same diode, in
two groups of 10 (A and B, one instance each), each steered by a switch pair
sized as the trim groups' switches. MA high puts group A on SAIN and MAB
high puts it on SAREF. MB and MBB steer group B the same way. The four
pins are complementary VDDH levels from kv_ls, and they change in the idle
half of the cycle, as the code does. In a read, group A sits on SAIN and
group B on SAREF, so the margin adds nothing to the difference. A group
moved across the pair changes the difference by twice its 1.25 uA, so
program-verify and erase-verify move the trip by 2.5 uA. No margin unit
turns off, the pair's common-mode current stays within 1.25 uA of the
read's, and the mirror stays 1:1.

.. list-table::
   :header-rows: 1

   * - Read
     - MA
     - MAB
     - MB
     - MBB
     - Group A
     - Group B
     - Trip (cell current)
   * - Read
     - 1
     - 0
     - 0
     - 1
     - SAIN
     - SAREF
     - I_ref (5 uA)
   * - Program-verify
     - 1
     - 0
     - 1
     - 0
     - SAIN
     - SAIN
     - I_ref - 2.5 uA
   * - Erase-verify
     - 0
     - 1
     - 0
     - 1
     - SAREF
     - SAREF
     - I_ref + 2.5 uA

A programmed cell passes program-verify when it reads 0 (below 2.5 uA), and
an erased cell passes erase-verify when it reads 1 (above 7.5 uA). The
margin is absolute. It is 20 times IBDAC/8, so it follows kv_bias's current
(an rppd ratio) over the corners, as the DAC's step does. A verify trip is
the read trip moved by the margin: on transistors (verify bench) the
program-verify trip lies 2.28-2.91 uA below the read's and the erase-verify
trip 2.25-2.66 uA above it over the five corners, against 2.31-2.77 uA from
the DC deck. At ff_hot the program-verify trip, 1.98 uA, lies 0.52 uA from
its 2.5 uA, beyond the 0.4 uA that the verify rows allow; that row is open
(doc/notes/verify_trip_direct.md). The margin's own mismatch
leaves a small imbalance in the read state, which the calibration trims
away with the rest of the read's offset.

The 20 margin units fill the two centre columns of the common-centroid
array (10 rows of 6 units in a ring of dummies), point-symmetric about the
array's centre as every trim group is, and their switches extend the
switch row. In a read, group A's drain and wiring load SAIN and group B's
load SAREF. The drawn cell is 4798 um2.

The margin's DC deck, ``benches/blocks/tb_margin.sp``, holds SAIN and SAREF
at SAREF's read level (VDDH - 1.25 V) by voltage sources, feeds IBDAC from
kv_bias, sets code 16 with HALF off and alters the mode pins through the
three states. It prints the change of I(SAIN) - I(SAREF) from read to
program-verify (margin_pv_ua) and from erase-verify to read (margin_ev_ua),
both as positive moves of the trip away from the read's, and the read
state's imbalance I_A - I_B. The rows margin_pv and margin_ev (five
corners) and margin_pv_mismatch and margin_ev_mismatch (30 fixed-seed
samples at tt) hold each margin within 2.1-2.9 uA. The figures below are
from ``signoff sim signoff/kavrel.toml tb_margin`` on 2026-12-21 (kv_dac
extracted, kv_bias as a schematic), with a second run at ss_cold and ff_hot
over 30 samples (``--samples 30``) that no row requires.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Program-verify and erase-verify margin (uA)
     - 2.526
     - 2.313
     - 2.774
     - 2.558
     - 2.489
   * - IBDAC (uA)
     - 1.002
     - 0.919
     - 1.099
     - 1.013
     - 0.989
   * - Program-verify margin over 30 samples (uA)
     - 2.475-2.569
     - 2.266-2.355
     - 2.718-2.820
     - not run
     - not run
   * - Erase-verify margin over 30 samples (uA)
     - 2.474-2.570
     - 2.264-2.351
     - 2.718-2.830
     - not run
     - not run
   * - Read-state imbalance over 30 samples (uA)
     - -0.022 to +0.023
     - -0.022 to +0.023
     - -0.022 to +0.023
     - not run
     - not run

At tt the margin is within 0.07 uA of 2.5 uA over the samples, which leaves
0.33 uA of a ±0.4 uA verify trip for the read trip, whose worst over its
30 samples is 0.234 uA (offset bench); the goal verify_trip_error_mismatch
holds their sum. At the five corners the verify bench (``benches/verify/``)
takes the read trip after calibration and this margin on the same netlist
(row verify_trip; trips in the electrical characteristics). At ff_hot the
nominal margin is 0.27 uA high, which leaves the read trip 0.13 uA there
(doc/notes/kv_dac_margin_bias.md). Over the 27 conditions of the crossing
runs (doc/crossings.rst: every process at -40 and 85 C and the supplies at
their ends; tb_margin alone, DC, 2026-12-21) the nominal margin spans
2.27 uA (ss, wcs, 85 C, 3.0 V) to 2.84 uA (ff, bcs, -40 C, 3.6 V): beyond
the five corners the verify trips can leave ±0.4 uA.

HF's switching kicks the shared gate, which carries 60 unit gates, by
0.9 mV at tt and 1.6 mV at ff_hot, and the gate recovers with a time
constant of about 280 ns (a transient of the extracted cell with 1 uA on IB,
run for the margin's change and not kept as a bench). The kick scales every unit alike,
so it moves the total, not the difference at mid-scale
(doc/notes/kv_dac.md). tb_dac reads the HALF unit from the total 300 ns
after HF rises, which is why it reads low of the 0.124 uA at DC.

.. list-table::
   :header-rows: 1

   * - Figure (sense nodes at 1.8 V, margin at the read level)
     - Value
   * - Step
     - 0.2516-0.2519 uA; at 0.75 V 0.2491-0.2497 uA
   * - Span, code 0 to 31
     - -3.90 to +3.90 uA
   * - Worst step against the mean
     - 0.0027 LSB; monotonic at every corner
   * - HALF unit, 300 ns after HF rises
     - 0.105-0.122 uA
   * - Total of the 52 units on the sense nodes (HALF on SAREF)
     - 6.53-6.54 uA
   * - Span lost from 1.8 V down to 0.75 V
     - 1.0 % at most

kv_sa: sense amplifier
~~~~~~~~~~~~~~~~~~~~~~

A preamplifier on VDDH (hv NMOS pair, PMOS diode loads mirrored 1:2 into
ground-referenced NMOS loads) gives a differential gain of 7 to 9 and outputs
near 0.75 V that lv devices take; a StrongARM latch on VDDL, clocked by
SAEN, decides; a NAND SR latch holds the decision while the StrongARM
resets (SAEN low, its outputs precharged high); a kit buffer drives DOUT.
DOUT = 1 when V(SAIN) < V(SAREF), an erased cell. The cross-coupled loads
cancel 75 % of the diode conductance for a difference and add to it for the
common mode, so the output common mode is one hv NMOS VGS and stays below
VDDL with the whole current on one side. IB is 2 uA from kv_bias: tail
4 uA, bleeds 2 x 0.5 uA, outputs 2 x 5 uA by ratio.

A difference of a volt may stand on the inputs until the next read's
equalisation and steers the whole tail to one side; the small PMOS mirror,
the drain bleeds and the output clamp bring the preamplifier back within
the equalisation and the sense window (doc/notes/kv_sa_recovery.md).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Wrong decisions, 17 reads of +-20 mV to +-1 V
     - 0 at every corner
   * - SAEN to DOUT
     - 0.41-0.75 ns (SAIN driven by a current into 115 fF)
   * - Preamplifier gain, lower input common mode
     - 7.22-8.73
   * - Preamplifier output common mode
     - 0.68-0.84 V; highest output 0.96 V
   * - SAIN input capacitance at 10 MHz
     - 11.1-11.4 fF
   * - Current from VDDH and VDDL, 25 MHz reads, IB included
     - 20.5-22.5 uA

kv_timer: strobe timer
~~~~~~~~~~~~~~~~~~~~~~

STB rising starts a read. IBTIM (2 uA, VREF06/R4) is steered by three hv
PMOS common-gate switches whose sources sit on the IBTIM pin, so the pin's
wire and the bias cell's drain are not charged with the ramps:

.. list-table::
   :header-rows: 1

   * - Phase
     - Condition
     - IBTIM charges
   * - idle
     - STB low
     - the dump diode; ramps ramp_eq and ramp_sa held at 0 V
   * - 1
     - STB high, a low
     - C1 (ramp_eq)
   * - 2
     - a high, b low
     - C2 (ramp_sa); ramp_eq holds above its trip point
   * - 3
     - b high
     - the dump diode again; ramp_sa holds above its trip point

Comparator A (ramp_eq against VREF06) gives a, and EQ falls; comparator B
(ramp_sa against VREF06), enabled from phase 2, gives b, and SAEN rises.
Each comparator's ramp-side input device is four times as wide as its
VREF06 side, so it trips at VREF06 - V_off, and

   t_eq = C1 (VREF06 - V_off) / IBTIM + t_A

   t_sa = (C1 + C2) (VREF06 - V_off) / IBTIM + t_A + t_B + t_SAEN

where t_A and t_B are the comparators' delays and t_SAEN is that of the
SAEN gate. With IBTIM = VREF06/R4 both times follow R4 (C1 + C2), rppd in
kv_bias times the MIM here. V_off is 55-100 mV and grows with temperature,
which cancels R4's +170 ppm/K and the comparators' slowdown when hot. It is
also larger at ss than at ff, which narrows the spread over process.

The comparators' tails copy IBTIM. While IBTIM is dumped it flows through
the diode XMt, whose gate is sampled on a 37.5 fF MIM and held while a ramp
charges. Each tail is two units of the diode, so its current follows R4
like the ramps rather than the NMOS threshold, at no extra current.

A ramp holds its charge after its phase, so a and b stay set without
latches until STB falls; EQ then rises and SAEN falls within one cell
delay, and the ramps reset in under 1 ns. An idle comparator's nodes are
held at VDDL, so every read starts from the same state
(doc/notes/kv_timer.md, doc/notes/timer_window_crossings.md).

The figures below are from tb_timer (kv_timer and kv_bias schematics) at
the five corners. The range over every crossing is from 41 runs of
tb_timer, every process corner at -40 and 85 C under the four supply
pairs, and typical (``signoff sim signoff/kavrel.toml tb_timer --corner
CORNER --at temp=T --at vdd=V --at vddl=L``, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Figure
     - Five corners
     - Every crossing
   * - STB to EQ fall, t_eq
     - 4.84-6.32 ns
     - 4.72-6.32 ns
   * - STB to SAEN, t_sa
     - 10.26-13.56 ns
     - 10.00-13.56 ns
   * - Sense window, t_sa - t_eq
     - 5.42-7.24 ns
     - 5.28-7.24 ns
   * - t_sa, first read from idle against later ones
     - 0.009 ns at most
     - 0.009 ns at most
   * - STB fall to EQ rise, to SAEN fall
     - 0.083 ns, 0.193 ns at most
     - 0.083 ns, 0.193 ns at most
   * - VDDL current plus IBTIM, 25 MHz
     - 6.5-10.3 uA (8.2 uA at tt)
     - 6.5-10.3 uA

kavrel: the top
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Holds
   * - kavrel
     - the IP: kavrel_core and 32 column slices
   * - kavrel_core
     - the logic, bias, clamp, reference branch, DAC, sense amplifier,
       timer, the calibration and reference columns and their row drivers
   * - kv_col
     - one column slice: the select's kit buffer, a kv_ls and a kv_colsw;
       OUT closes the read switch to DL, OUTB the hold switch to DLH

A bench that never addresses some columns lumps them into one kv_col with
cols = their number, since they share one select waveform. The logic
(``rtl/kv_ctrl.sv``, built into ``build/rtl/kv_ctrl.vvp``) runs in one
d_cosim instance (Icarus) with one input and one output vector. Every
digital input enters it through an adc_bridge; every output leaves through
a dac_bridge into a kit buffer, or a kit inverter for the active-low ones.
The logic's outputs are all 0 in reset, so the operating point, taken
before the logic first runs, is the reset state
(doc/notes/d_cosim_operating_point.md). The bridges switch at VDDL/2 with
100 ps delays and edges; d_cosim's output delay of 200 ps stands for the
logic's clock-to-output.

Logic
~~~~~

``rtl/kv_ctrl.sv`` has one clock, CLK. Its rising edge is the read strobe:
the logic samples RD and TRIM_LD there, and takes A through a latch that is
open while CLK is low. DOUT and MODE are sampled, and TRIM, HALF and the
margin's steering change, on the falling edge, so that the trim DAC and the
margin settle in the idle half.

- Reset (RST_N low, asynchronous): TRIM = 10000, HALF on, every bit line on
  the hold line, the reference row on, no strobe.
- Calibration: from the rising edge that samples RST_N high, reads of the
  calibration column: cycle 1 settles, cycles 2-6 are the five trials (MSB
  first, HALF on), cycle 7 settles the final code; READY rises at the end
  of cycle 7. A trial keeps its bit only if DOUT stayed low (the cell side
  below the reference side). TRIM_SAT is set with the last trial when the
  code ends at 31 with DOUT low or at 0 with DOUT high, and cleared by reset
  and TRIM_LD.
- Run: a cycle with RD high at its rising edge is a read of column A; a
  cycle with RD low is standby. The read's level is the one MODE gave at
  the falling edge before it (below).
- TRIM_LD (test port) loads TRIM_IN on each falling edge while it is high
  and, sampled high at a rising edge, ends calibration at once.

Read levels: the margin is 20 units of the trim DAC's 0.125 uA unit in two
groups of 10, A and B, each steered to SAIN (the cell side) or SAREF as a
trim group is. With n units on SAIN the cell side gains (2n - 20) x
0.125 uA, so the trip moves from the reference cell's 5 uA by 2.5 uA either
way. A programmed cell passes program-verify when it reads 0; an erased
cell passes erase-verify when it reads 1.

.. list-table::
   :header-rows: 1

   * - MODE
     - Level
     - MARGIN_A_N
     - MARGIN_B
     - Units on SAIN
     - Trip
   * - 00, 11
     - read
     - 0
     - 0
     - 10 (A)
     - 5 uA
   * - 01
     - program-verify
     - 0
     - 1
     - 20
     - 2.5 uA
   * - 10
     - erase-verify
     - 1
     - 0
     - 0
     - 7.5 uA

The margin registers take MODE at every falling edge from the one before
the first run-mode cycle on: the falling edge of calibration cycle 7, or
the one before a rising edge with TRIM_LD high. Until then they hold the
read level whatever MODE holds, so the calibration's reads are at the read
level and the read at READY's rising edge already has its own. A change of
level therefore comes in the idle half before the read, as a change of
TRIM does, and never inside a read. The trips above are nominal (10 DAC steps
of 0.25 uA); the logic bench checks the levels on the model (program-verify
of 1.0 and 4.0 uA cells reads 0 and 1, erase-verify of 10 and 6.0 uA cells
reads 1 and 0), and no transistor run of the verify reads has been made at
this revision.

Strobes: STB is CLK gated by a latch that is open while CLK is low (an
integrated clock gate), so it is high for the CLK-high half of a read;
WLEN (array row), WLCEN (calibration row) and the selects are STB split by
mode and address, so every read, calibration reads included, moves its line
from DLH onto DL for the CLK-high half. Registers: a 4-bit sequence (0
reset, 1-7 the calibration cycle, 8 run; READY is its top bit), the trim
code, HALF and the two margin bits. Their clocks are gated the same way:
the sequence's stops once it reaches run, the trim registers' falling edge
passes only in the trials and under TRIM_LD, and the margin registers' only
when the level changes, so in run mode at one level CLK reaches only the
latches (doc/notes/logic_current.md).

Every output is 0 in reset, so the channel's all-zero state is its reset
state: the reference select and row enable, HALF and margin group A's
steering leave active low (SELREF_N, WLREN_N, HALF_N, MARGIN_A_N), so reset
is the read level, and the trim code leaves as its
two's-complement offset from mid-scale, TRIM_S = TRIM - 16 (the reset code
10000 is TRIM_S = 00000); ``cells/kavrel.spice`` restores the polarity in
the kit cells after the logic. In ngspice the logic runs in one d_cosim
instance (Icarus) through ``rtl/kv_ctrl_cosim.sv``, one input vector and one
output vector.

.. end: design of the blocks

Layout
------

The sense core is drawn in Magic, one short script a leaf in ``layout/``
(``make layout``), on the kit's device generators: kv_clamp (Mcc, Mcr,
Mrep and Mch in one interdigitated row), kv_ref (the mirror interdigitated
with dummies), kv_sa (the preamplifier's pair and the StrongARM pair
cross-coupled) and kv_dac (the unit sinks in common centroid with a ring of
dummies). Each signs off on its own (DRC, LVS, extraction and one row on
the extracted leaf: ``signoff/kv_*.toml``); the areas are in the table
above. The logic goes through the kit's stock OpenROAD flow (``make flow``).

.. image:: kv_clamp_layout.png
.. image:: kv_ref_layout.png
.. image:: kv_sa_layout.png
.. image:: kv_dac_layout.png

Integration requirements
------------------------

- The array's source lines run along the columns, so that in a read only
  the addressed column's cells conduct; cells of unaddressed lines are
  loads.
- The array's row driver is a kv_wldrv, or matches its timing within
  0.3 ns; the array's row follows WLEN.
- Each bit line is 512 cells of about 1 fF; the leakage of each line, up to
  10 nA, is held by DLH between reads.
- RST_N stays low until both supplies are up and the start-up time has
  passed; a reset reruns the calibration.
- DOUT drives one flip-flop input and about 20 fF.
- The calibration column's cell and the reference cell are reference cells
  (5 uA), programmed as the array's reference.

What is not met
---------------

``signoff/pending`` lists every row and part not met or not built, with
its reason and best figure; ``make check`` prints it at the end.

.. begin: generated by doc/datasheet.py (open items)

At this revision, ``signoff/pending``:

- ``kavrel:spec:trim_sat_pinned``: the calibration cell at 1.5 uA asks for 3.5 uA of trim, inside the DAC's reach of 3.875 uA, so the search ends at code 29 and TRIM_SAT stays low, as the output's definition requires (saturation bench, tt, extracted core, 2026-12-21); the case pinned only while the channel's own offset added 0.4 uA (code 17 for a 5 uA cell), which the trim-drift fix removed; the row trim_sat_beyond_reach (1.0 uA, code 31, TRIM_SAT high, READY in cycle 7) shows the output on transistors
- ``kavrel:spec:verify_trip``: 0.516 uA at ff_hot (at most 0.4): searched on transistors with MODE held, the program-verify trip is 1.98 uA and the erase-verify trip 7.55 uA about a read trip of 4.89 uA (verify bench, extracted core, CI run at b42d41f); the other corners 0.016-0.234 uA. The margin is 20 units of the trim DAC, whose unit follows kv_bias's current, so it is absolute and spreads with the bias over the corners (2.31-2.77 uA in kv_dac's DC deck) and moves the trip 0.03-0.25 uA more down than up in a read (2.28-2.91 uA down, 2.25-2.66 uA up); the earlier figure, 0.383 uA, was the read trip plus the DC margin and hid the miss (doc/notes/verify_trip_direct.md). No attempt at a fix is recorded yet; a margin taken from the reference column's current would track the reference cell
- ``sim_robustness``: runs can stop with "timestep too small" when a Newton step spans a latch's decision: the kit's PSP103 devices (OSDI) have no voltage limiting, an iterate can run off to NaN, and ngspice retries smaller steps from that iterate, not from the last accepted point, so the run cannot recover (three stops in the clean-clone CI run at commit 07947b2: the model bench's read at fs_hot, two startup decks at sf_cold); the whole-channel benches now step under about 0.1 ns from 9.8 to 14.4 ns after each CLK rise, where the latches decide (benches/cells/step_guard.spice: no near miss, an iterate past 50 V that recovered, in 4 read decks that had 3 without it), and the startup bench steps finely while VDDL rises (near misses cut from 51 to 12 over its 20 decks in a trial); not proven gone, since each change of circuit or options re-deals the iterates (doc/notes/metastable_timestep.md)
- ``trim_drift_goal``: the trim taken at one end of the range and used at the other drifts 0.203 uA (drift bench, tt, extracted core, CI run at bf83dfe), inside the row trim_drift's 0.3 uA but above its goal of 0.15 uA; it was 0.141 uA before kv_dac's verify-margin units went onto the sense nodes, and the cause of the change is not analysed yet (doc/notes/trim_drift.md)

.. end: generated by doc/datasheet.py (open items)
