offset: one run of the trim search bench (benches/offset.py runs it many times)
* The whole channel on one mismatch sample. benches/offset.py writes this
* deck's .param lines and runs it once for the calibration and once for each
* step of its searches; every run holds the same sample (the same seed and
* netlist), and starts from the DC operating point with RST_N low.
*   cal = 1: reset is released and the power-up calibration runs on BLCAL;
*            prints trim_code (the TRIM port) and ready after cycle 7.
*   cal = 0: TRIM_LD is high with TRIM_IN = code: the first strobe reads
*            column 0 (row 0, Ion = icell_ua) while the code loads on CLK's
*            fall, the second reads it with the code in place; prints
*            dout_read, DOUT 38 ns after the second strobe.
* The clock's first edge is at 2 ns, 50 % duty; RD is high throughout.

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param cal=1
.param code=16
.param icell_ua=5
.param tper=40n
.csparam p_vddl={vddl}
.csparam p_cal={cal}

vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* ---- digital inputs: sources with 100 ps edges through 100 ohm
vclk clks 0 pulse(0 {vddl} 2n 100p 100p {0.5*tper-100p} {tper})
rclk clks clk 100
vrst rsts 0 pwl(0 0 1n 0 1.1n {vddl})
rrst rsts rst_n 100
vrd rd 0 {vddl}
vlo lo 0 0
vld tld 0 {(1 - cal) * vddl}
vt4 tin4 0 {floor(code / 16) * vddl}
vt3 tin3 0 {(floor(code / 8) - 2 * floor(code / 16)) * vddl}
vt2 tin2 0 {(floor(code / 4) - 2 * floor(code / 8)) * vddl}
vt1 tin1 0 {(floor(code / 2) - 2 * floor(code / 4)) * vddl}
vt0 tin0 0 {(code - 2 * floor(code / 2)) * vddl}

xcore vddh vddl 0 clk rst_n rd lo lo lo lo lo tld tin4 tin3 tin2 tin1 tin0
+ dout ready trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref
+ seldn31 seldn30 seldn29 seldn28 seldn27 seldn26 seldn25 seldn24 seldn23 seldn22
+ seldn21 seldn20 seldn19 seldn18 seldn17 seldn16 seldn15 seldn14 seldn13 seldn12
+ seldn11 seldn10 seldn9 seldn8 seldn7 seldn6 seldn5 seldn4 seldn3 seldn2 seldn1 seldn0
+ kavrel_core
xc0 seldn0 bl0 dl wren vddl vddh 0 kv_col
xcx seldn1 blx dl wren vddl vddh 0 kv_col cols=31
cblx blx 0 {31*512f}

xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
ctr4 trim4 0 10f
ctr3 trim3 0 10f
ctr2 trim2 0 10f
ctr1 trim1 0 10f
ctr0 trim0 0 10f

* the array: row 0 of column 0 (Ion = icell_ua), the calibration and
* reference columns
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
xrlc wlcal wlcf 0 row_line
xrlr wlref wlrf 0 row_line
vone one 0 1
xg0 wlaf one g0 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
xbl0 bl0 g0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0={icell_ua*1u}
xblc blcal gcal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u
xblr blref gref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u

.control
let half = p_vddl / 2
if p_cal eq 1
  tran 0.5n 290n 0 0.5n
  meas tran b4 find v(trim4) at=286n
  meas tran b3 find v(trim3) at=286n
  meas tran b2 find v(trim2) at=286n
  meas tran b1 find v(trim1) at=286n
  meas tran b0 find v(trim0) at=286n
  meas tran rdy find v(ready) at=286n
  let tc = 16*(b4 > half) + 8*(b3 > half) + 4*(b2 > half) + 2*(b1 > half) + (b0 > half)
  let rd = rdy > half
  echo "trim_code = $&tc"
  echo "ready = $&rd"
else
  tran 0.5n 82n 0 0.5n
  meas tran dr find v(dout) at=80n
  let dv = dr > half
  echo "dout_read = $&dv"
end
.endc
.end
