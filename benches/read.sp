read: the whole channel calibrates, then reads E P E P in a burst, two standby cycles, then E P
* Whole-channel bench (architecture section 6). From the DC operating point
* with both supplies up and RST_N low: reset is released at 5 ns, the
* calibration runs from the clock edge at 10 ns, then the critical column
* (column 0) is read on rows 0-3 in one burst (erased, programmed, erased,
* programmed), then two standby cycles (every bit line clamped), then rows 0
* and 1 again: the first read after standby opens the 31 other switches.
* CLK is 25 MHz at 45 % duty (the shortest high half the specification
* allows, so the timer's SAEN and the SAR's sampling meet CLK's fall soonest).
*
* Figures
*   errors               wrong reads of the six (DOUT read 38 ns after each strobe)
*   access_erased_ns     CLK rise (50 %) to DOUT (50 %), worst erased read
*   access_programmed_ns the same, worst programmed read
*   vbl_erased_min_v     lowest / highest voltage at the selected erased cell
*   vbl_erased_max_v     from its row select at 90 % to SAEN (50 %)
*   cal_cycles           cycles from the edge that starts calibration until
*                        READY rises with TRIM settled (99 if TRIM moves later)
*   ibias_ua             VDDH current at t = 0 (a bias stuck at zero shows)
* Access is judged on reads 2-6, which all move DOUT; read 1 follows the
* calibration, whose last DOUT may already be high, and counts for errors.
* The deck writes the waveforms to read.dat; benches/figures.py (its post
* script, which holds the same plan of strobes) computes the figures.
* Columns 1-31 are never addressed: they are one kv_col of cols = 31 on one
* select, with 31 bit lines of 512 fF lumped.

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ierased_ua=10
.param tper=40n

* ---- supplies: the channel's, and the bench's own for its array and loads
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* ---- digital inputs: sources with 100 ps edges through 100 ohm into kit
* buffers (the bench's), which drive the channel's pins; the inputs held
* low throughout (A, TRIM_LD, TRIM_IN) share one
vclk clks 0 pulse(0 {vddl} 10n 100p 100p {0.45*tper-100p} {tper})
rclk clks clka 100
xbclk clk clka vddla 0 sg13g2_buf_2
vrst rsts 0 pwl(0 0 5n 0 5.1n {vddl})
rrst rsts rsta 100
xbrst rst_n rsta vddla 0 sg13g2_buf_2
vrd rds 0 pwl(0 0 275n 0 275.1n {vddl} 435n {vddl} 435.1n 0 515n 0 515.1n {vddl} 595n {vddl} 595.1n 0)
rrd rds rda 100
xbrd rd rda vddla 0 sg13g2_buf_2
vlo los 0 0
rlo los loa 100
xblo lo loa vddla 0 sg13g2_buf_2

* ---- the channel: core, column 0, and columns 1-31 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo lo lo lo lo lo lo lo lo
+ dout ready trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref
+ seldn31 seldn30 seldn29 seldn28 seldn27 seldn26 seldn25 seldn24 seldn23 seldn22
+ seldn21 seldn20 seldn19 seldn18 seldn17 seldn16 seldn15 seldn14 seldn13 seldn12
+ seldn11 seldn10 seldn9 seldn8 seldn7 seldn6 seldn5 seldn4 seldn3 seldn2 seldn1 seldn0
+ kavrel_core
xc0 seldn0 bl0 dl wren vddl vddh 0 kv_col
xcx seldn1 blx dl wren vddl vddh 0 kv_col cols=31
cblx blx 0 {31*512f}

* ---- outputs' loads: DOUT into a kit flip-flop and 20 fF; the others 10 fF
xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
ctr4 trim4 0 10f
ctr3 trim3 0 10f
ctr2 trim2 0 10f
ctr1 trim1 0 10f
ctr0 trim0 0 10f

* ---- the array: the addressed row's driver (a kv_wldrv copy on WLEN) and
* row lines; the critical column, the calibration and reference columns
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
xrlc wlcal wlcf 0 row_line
xrlr wlref wlrf 0 row_line
* row decode (static address, set in the idle half before each read)
vr0 r0 0 pwl(0 0 275n 0 275.1n 1 315n 1 315.1n 0 515n 0 515.1n 1 555n 1 555.1n 0)
vr1 r1 0 pwl(0 0 315n 0 315.1n 1 355n 1 355.1n 0 555n 0 555.1n 1 595n 1 595.1n 0)
vr2 r2 0 pwl(0 0 355n 0 355.1n 1 395n 1 395.1n 0)
vr3 r3 0 pwl(0 0 395n 0 395.1n 1 435n 1 435.1n 0)
vone one 0 1
xg0 wlaf r0 g0 0 eeprom_row
xg1 wlaf r1 g1 0 eeprom_row
xg2 wlaf r2 g2 0 eeprom_row
xg3 wlaf r3 g3 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
* critical column: rows 0-3 erased, programmed, erased, programmed
xbl0 bl0 g0 g1 g2 g3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0={ierased_ua*1u} ion1=1u ion2={ierased_ua*1u} ion3=1u
* calibration column: a reference cell (5 uA) on its calibration row
xblc blcal gcal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u
* reference column: the reference cell on the reference row
xblr blref gref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u

.control
* Steps of at most 0.1 ns: with 0.5 ns the solver crossed the timer's comparator
* switching in one or two steps, and a few runs in sixty stopped there with
* "timestep too small" (doc/notes/metastable_timestep.md).
tran 0.5n 610n 0 0.1n
set wr_vecnames
set wr_singlescale
wrdata read.dat v(clk) v(dout) v(wlaf) v(xcore.saen) v(xbl0.s8) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdh)
.endc
.end
