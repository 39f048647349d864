# Kavrel

Kavrel is a self-calibrating read channel for an embedded non-volatile
memory array, on IHP SG13G2 (the kit `ihp-sg13g2`). One channel serves a local
data-line group of 32 bit lines of 512 cells, and reads in 30 ns or less at a
40 ns cycle (25 MHz). It senses on the local data line with no bit-line
precharge: a replica-biased clamp holds the selected bit line at 0.6 V and
passes the cell's current up to a current-mode sense amplifier, which weighs
it against a reference cell through a PMOS mirror. A 5-bit current DAC, set
by a successive-approximation search at power-up with a reference cell on
both sides, trims the channel's offset. Supplies: VDDH 3.0-3.6 V (sg13_hv
devices), VDDL 1.08-1.32 V (logic); -40 to 85 C.

Status: the whole channel is built on transistors with its logic; the sense
core (clamp, reference branch, sense amplifier, trim DAC) is drawn in Magic
and signs off on its own (DRC, LVS, extraction), and the whole-channel
benches simulate it extracted from its layout, the rest of the channel as
schematics with estimated wire loads. A real-number model of the channel
(`model/kavrel_model.sv`) is fitted at each corner and compared with the
transistors; the logic has a self-checking bench around the model and goes
through the kit's OpenROAD flow. The datasheet is `doc/datasheet.rst`.
Every row of the specification is met; the drawn leaves' configurations end
SIGNOFF PASS and the channel's SIGNOFF OPEN, with two rows of its own in
`signoff/pending`: the verify trips at ff_hot (program-verify 0.52 uA from
its 2.5 uA, against 0.4), and a transistor case of the calibration status
whose calibration cell (1.5 uA) lies inside the trim's reach, so the status
stays low as it should. `signoff/pending` also lists two open items: a
simulator trap not proven gone, and the trim drift's goal. VDDL must come
up with VDDH or ahead of it (datasheet, Power-up and reset).

## Block diagram

```
 BL0..31, BLCAL ─[kv_colsw: hold switch]─ DLH ─ Mch (kv_clamp: follower on VCLAMP) + bleed
                ─[kv_colsw: read switch]─┐                          VDDH
                                         │DL ─ Mcc ─ SAIN ◄─ Mpm ┐ kv_ref: PMOS mirror 1:1 ┌ Mpd ─ SAREF
 bleed 6 uA ─────────────────────────────┘  (kv_clamp)      ├─ EQ (hv PMOS) ────────────────┤
 BLREF ─[kv_colsw: read switch, always on]─ DLREF ─ Mcr ────┼───────────────────────────────┘
 bleed 6 uA               VCLAMP ◄ OTA ◄ replica: read-switch copy + Mrep ◄ VREF06 ◄ kv_bias
 kv_dac: C units into SAIN, 31 - C into SAREF: (C - 15.5) x 0.25 uA on the cell side;
         verify margin: 20 units, 10 a side in a read, all 20 on one side in a verify read
                                          ▼
      SAIN, SAREF ► kv_sa: preamp (VDDH) ► StrongARM (VDDL) ► SR latch ► DOUT
      CLK RST_N RD A[4:0] TRIM_LD TRIM_IN[4:0] MODE[1:0] ► kv_ctrl (SystemVerilog)
           ► SEL[31:0] SELCAL SELREF_N WLREN_N WLCEN WLEN STB HALF_N TRIM_S READY TRIM_SAT
             MARGIN_A_N MARGIN_B
      STB ► kv_timer (t = R·C: VREF06/R_rppd into MIM) ► EQ release, SAEN
      1.2 V → 3.3 V: kv_ls;   WLREF, WLCAL (and the benches' array row): kv_wldrv
```

Every bit line sits on the hold line DLH between reads, which the hold
follower keeps where a cell at the trip point holds a line in a read; a
read moves the addressed line onto DL for the CLK-high half, calibration
reads included, so every read carries the same switch event, the trim
removes it, and a read near the trip point does not wait for its line to
settle, which keeps the trim over temperature and supply.

Leaf cells, one hand-written SPICE subcircuit each in `cells/`:
`kv_bias` (sub-bandgap beta multiplier with start-up, VREF06 = 0.60 V and the
blocks' bias currents), `kv_ls` (level shifter), `kv_wldrv` (row driver),
`kv_colsw` (read, hold and write switches), `kv_clamp` (clamp followers,
hold follower, replica leg, OTA, bleeds), `kv_ref` (mirror load and
equaliser), `kv_dac` (5-bit trim DAC on the sense nodes with the HALF
unit), `kv_sa` (preamplifier, StrongARM, SR latch),
`kv_timer` (EQ and SAEN timing). `cells/kavrel.spice` joins them with the
logic (`rtl/kv_ctrl.sv`), which runs in ngspice through one d_cosim
(Icarus) instance.

## Results

From the whole sign-off run in the clean-clone CI run of 2026-12-21 22:12
UTC at commit d87d644 (`make check`, that is `signoff run` on each
configuration in `signoff/`: the four drawn leaves SIGNOFF PASS, kavrel
SIGNOFF OPEN with the two rows above pending), at the five corners of the
specification (tt; ss_cold: ss, wcs, 3.0 V, 1.08 V, -40 C; ff_hot: ff, bcs,
3.6 V, 1.32 V, 85 C; sf_cold: 3.6 V, 1.08 V, -40 C; fs_hot: 3.0 V, 1.32 V,
85 C). "Extracted core" means the whole channel with kv_clamp, kv_ref,
kv_sa and kv_dac extracted from their layouts (capacitance) and the other
leaves' schematics with estimated wire loads. The offset rows are at tt over
30 fixed-seed mismatch samples. The datasheet, `doc/datasheet.rst`, gives
the electrical characteristics with their curves and the read bench over
the whole range of process, temperature and supplies (`doc/crossings.rst`);
`doc/results.rst` holds every row and each run's figures (`make results`
writes it from the last run's report).

| row | limit | figure (worst) | where | source |
|---|---|---|---|---|
| access_erased | ≤ 30 ns | 14.71 ns | ss_cold | read bench, extracted core |
| access_programmed | ≤ 30 ns | 14.79 ns | ss_cold | read bench, extracted core |
| clamp_low | ≥ 0.54 V | 0.570 V | fs_hot | read bench, extracted core |
| clamp_high | ≤ 0.66 V | 0.602 V | sf_cold | read bench, extracted core |
| calibration_cycles | ≤ 8 | 7 | all | read bench, extracted core |
| function_typical, function | 0 errors | 0 | all | read bench (burst, first read after standby, two column changes), extracted core |
| checkerboard | 0 errors | 0 | all | pattern bench (column change every read), extracted core |
| supply_current | ≤ 200 uA | 96.8 uA | tt | pattern bench, extracted core |
| offset_trimmed | ≤ 0.6 uA | 0.234 uA | tt, sample 10 of 30 | offset bench, extracted core |
| startup | ≤ 10 us | 3.91 us | fs_hot, 1 us ramp | startup bench, extracted core |
| stability | ≥ 60° | 66.6° | ff_hot | stability bench (clamp loop), extracted clamp, reference branch and DAC |
| model_access | ≤ 10 % | 0.47 % | ss_cold | model bench: the model against a transistor read of the extracted core |
| logic_bench | 0 failures | 0 | - | logic bench (register level, Icarus) |
| logic_reset | 0 unknown | 0 | - | reset test (Icarus) |
| slack_slow, slack_fast | ≥ 0 ns | 0.254 ns, 0.106 ns | slow, fast Liberty | flow, routed logic |
| routed | 0 violations | 0 | - | flow, routed logic |
| access_*_20ns (stretch) | ≤ 20 ns | 14.79 ns | ss_cold | read bench, extracted core |
| weak_erased (stretch) | 0 errors at 6 uA | 0 | all | read bench, extracted core |
| offset_untrimmed (stretch) | ≤ 3.875 uA | 1.36 uA | tt, sample 17 of 30 | offset bench, extracted core |

The project's own rows (signoff/kavrel.toml), same run: program-verify and
erase-verify reads 0 wrong at the five corners, verify access at most
14.78 ns (read bench, extracted core); the verify trips, each searched
after calibration with MODE held (verify bench, extracted core), within
0.016-0.234 uA of 2.5 and 7.5 uA at four corners and 0.516 uA at ff_hot,
where program-verify trips at 1.98 uA (at most 0.4: pending, the margin is
absolute and spreads with the bias current); the DC margin within 0.070 uA
of 2.5 uA over the 30 mismatch samples, 0.304 uA with the offset run's
worst residual added (an estimate against a goal of at most 0.4); the DC margin 2.31-2.77 uA at the five corners; the trim
taken at one end of the temperature and supply range and used at the other
0.203 uA (drift bench, typical devices; at most 0.3; its goal of 0.15
missed; `make drift` over five mismatch samples 0.016-0.234 uA in an
earlier run, doc/trim_drift.rst); TRIM_SAT high with the calibration cell
at 1.0 uA, low at 5 uA at every corner; start-up within 3.92 us with either
supply 10 us first, VREF06 0.599-0.601 V after it; the logic's slack at 45
and 55 % CLK duty no worse than at 50 %, the DOUT-to-TRIM path 0.874 ns at
45 % (slow Liberty); the logic's current 21.2 uA at typical with the logic
bench's read burst (flow, routed logic; at most 100), and the channel's and
the logic's together 118.1 uA (a goal of at most 200); the sense path's
input-referred noise 22.0-24.6 nA rms over the sense window (an estimate
from .noise, extracted core; at most 57, 7 sigma of the weakest read); the
clamp window over 30 mismatch samples at ss_cold and ff_hot 0.567-0.621 V
(clamp bench, extracted clamp path); the bias loop's gain margin 7.3 dB (at
least 6 dB); the sense amplifier's decisions 0 wrong at the five corners
and at ff, 85 C, 3.0 V, 1.08 V (tb_sa, extracted); SAEN 10.0-13.6 ns after
STB at the corners and at the two crossings where it came earliest and
latest (tb_timer, schematic); the bias at each whole-channel bench's
operating point 73-86 uA. The five planted faults are caught
(fault_timer_cap, fault_sar_polarity and fault_margin_crossed in kavrel;
fault_ota_swap, fault_dac_lvs in their leaves). The drawn leaves (their
configurations, extracted): kv_clamp erased line 0.576 V, kv_dac DNL under
0.001 uA, kv_ref mirror copy error under 0.001 %, kv_sa preamp gain 7.2;
areas 4377, 4798, 568 and 699 um2. The whole CI used 156 core-minutes
(doc/cpu.rst).

## Use

Two commands, from a clone:

    make          # the main job: builds the logic and the layouts, runs the read bench at tt, prints its figures
    make check    # the tests: the project's own tests, then `signoff run` on each configuration, then the open items

`make check` is what `.ci/run` calls. Other targets: `make rtl` (the logic for
d_cosim), `make layout` (the four drawn leaves, build/layout/NAME.gds, from
their Magic scripts), `make layout-png` (their pictures in `doc/`, with
KLayout's Python module), `make logic` (the logic's self-checking bench and
reset test in Icarus), `make flow` (the logic through the kit's OpenROAD
flow: slack, violations, current), `make sweep` (access time against cell
current on the model at the five corners and on transistors at tt, into
`doc/sweep.csv` and `doc/sweep.png`), `make drift` (the trim taken at one end
of the temperature and supply range and used at the other, over five
mismatch samples at tt, into `doc/trim_drift.rst`), `make test` (only the project's own
tests), `make column` (regenerates the bench's bit-line column model),
`make results` (writes `doc/results.rst` from the last sign-off run) and
`make datasheet LABEL="..."` (the datasheet's tables and curves from the
last sign-off run).

The project needs the `signoff` command, the project's sign-off tool, which
this machine has: `signoff run signoff/kavrel.toml` runs every check and
bench at every corner and holds each figure to the specification
(`signoff/kavrel.limits.toml`, a copy of the locked limits); `signoff sim
signoff/kavrel.toml BENCH --corner tt` runs one bench while designing. Its
last line is the verdict, and only SIGNOFF PASS is signed off. While a
failing row stands in `signoff/pending`, a run ends SIGNOFF OPEN at best;
`make check` prints the pending list at its end.

It also needs ngspice 45 with d_cosim and Icarus (`ivlng`), Icarus Verilog
(`.ci/run` installs it from Debian where it is missing), Magic, Netgen and
KLayout (layout, extraction, LVS and DRC), OpenROAD, Yosys and the
OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3; the plots need matplotlib, which `make
sweep` and `make datasheet` install into `build/` from the Python package
registry when Python has none.

## Files

- `cells/` the nine leaf cells and `kavrel.spice`, the top
- `rtl/` the control logic (`kv_ctrl.sv`) and its d_cosim wrapper
- `model/` the channel's real-number model (`kavrel_model.sv`)
- `flow/` the logic through the kit's OpenROAD flow (`run.sh`, its
  configuration, constraints and timing script)
- `layout/` Magic Tcl scripts of the drawn leaves (kv_clamp, kv_ref, kv_sa,
  kv_dac), on the kit's device generators
- `benches/` whole-channel decks (read, pattern, offset, startup, stability,
  clamp, noise), `model/` (the model bench: block decks, fit, the model in
  Icarus and a short transistor read; the sweep), `logic/` (the logic's
  self-checking bench and reset test),
  `figures.py` (their figures, from the waveforms they write),
  `offset_search.inc` (the offset bench's trip search), `blocks/` (each leaf's
  own bench), `cells/` (the bench's array model)
- `signoff/` `kavrel.toml` (cells, benches), `kavrel.limits.toml` (locked),
  each drawn leaf's `NAME.toml` with its locked `NAME.limits.toml`, `pending`
- `tests/` the project's own tests, their cases and the planted faults
  (`faults/`)
- `doc/` `datasheet.rst` (its tables and curves written by `datasheet.py`),
  `design_review.rst`, `cpu.rst`, `crossings.rst`, `results.rst`
  (written by `results.py`), `sweep.csv` and `sweep.png` (written by `make
  sweep`), the layouts' pictures (written by
  `layout_png.py`), `notes/` (design failures, each with its cause and fix)

## Interface

| port | dir | domain | meaning |
|---|---|---|---|
| VDDH, VDDL, VSS | supply | 3.3 / 1.2 / 0 V | independent supplies |
| CLK | in | VDDL | 25 MHz, 45-55 % duty; its rising edge is the read strobe |
| RST_N | in | VDDL | low: reset; its release, sampled on CLK's rise, starts calibration |
| RD, A[4:0] | in | VDDL | read request and column, set up before CLK's rise |
| TRIM_LD, TRIM_IN[4:0] | in | VDDL | test port: load a trim code instead of searching |
| MODE[1:0] | in | VDDL | level of the next read, sampled at CLK's fall: 00 and 11 read, 01 program-verify (trip 2.5 uA), 10 erase-verify (7.5 uA) |
| DOUT | out | VDDL | read data, 1 = erased (more current than the reference) |
| READY, TRIM[4:0] | out | VDDL | calibration done; the trim code |
| TRIM_SAT | out | VDDL | the search ended at code 0 or 31 pointing outward: the offset may lie beyond the trim's reach |
| WLEN | out | VDDL | row timing for the array's row decoder |
| BL[31:0], BLCAL, BLREF | inout | ≤ 0.7 V | bit lines of the group, calibration and reference columns |
| WLREF, WLCAL | out | VDDH | select lines of the reference and calibration cells |
| WREN | in | VDDH | write-switch enable, held low (write is outside) |

Integration requirements: the array's source lines run along the columns,
so that only the addressed column's cells conduct in a read; the array's row
driver is a kv_wldrv (or matches its timing within 0.3 ns).
