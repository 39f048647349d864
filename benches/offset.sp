offset: one run of the trim search bench (benches/offset.py runs it many times)
* The whole channel on one mismatch sample. benches/offset.py writes this
* deck's .param lines and runs it once for the calibration and once for each
* step of its searches; every run holds the same sample (the same seed and
* netlist), and starts from the DC operating point with RST_N low.
* CLK starts high and falls at 2 ns, 50 % duty; reset is released at 1 ns;
* RD is high throughout.
*   cal = 1: the power-up calibration runs on BLCAL from the rising edge at
*            22 ns; prints trim_code (the TRIM port) and ready after the
*            end of cycle 7 (302 ns).
*   cal = 0: TRIM_LD is high with TRIM_IN = code: the code loads on the
*            fall at 2 ns, and the rising edge at 22 ns, the first after
*            reset, reads column 0 (row 0, Ion = icell_ua) with it, the DAC
*            settled for 20 ns as in any read; prints dout_read, DOUT 18 ns
*            after that strobe.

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

* ---- digital inputs: sources with 100 ps edges through 100 ohm into kit
* buffers (the bench's), which drive the channel's pins
vclk clks 0 pulse({vddl} 0 2n 100p 100p {0.5*tper-100p} {tper})
rclk clks clka 100
xbclk clk clka vddla 0 sg13g2_buf_2
vrst rsts 0 pwl(0 0 1n 0 1.1n {vddl})
rrst rsts rsta 100
xbrst rst_n rsta vddla 0 sg13g2_buf_2
vrd rds 0 {vddl}
rrd rds rda 100
xbrd rd rda vddla 0 sg13g2_buf_2
vlo los 0 0
rlo los loa 100
xblo lo loa vddla 0 sg13g2_buf_2
vld tlds 0 {(1 - cal) * vddl}
xbld tld tlds vddla 0 sg13g2_buf_2
vt4 tin4s 0 {floor(code / 16) * vddl}
xbt4 tin4 tin4s vddla 0 sg13g2_buf_2
vt3 tin3s 0 {(floor(code / 8) - 2 * floor(code / 16)) * vddl}
xbt3 tin3 tin3s vddla 0 sg13g2_buf_2
vt2 tin2s 0 {(floor(code / 4) - 2 * floor(code / 8)) * vddl}
xbt2 tin2 tin2s vddla 0 sg13g2_buf_2
vt1 tin1s 0 {(floor(code / 2) - 2 * floor(code / 4)) * vddl}
xbt1 tin1 tin1s vddla 0 sg13g2_buf_2
vt0 tin0s 0 {(code - 2 * floor(code / 2)) * vddl}
xbt0 tin0 tin0s vddla 0 sg13g2_buf_2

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
xbl0 bl0 g0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0={icell_ua*1u}
xblc blcal gcal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u
xblr blref gref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u

.control
let half = p_vddl / 2
if p_cal eq 1
  tran 0.5n 310n 0 0.5n
  meas tran b4 find v(trim4) at=306n
  meas tran b3 find v(trim3) at=306n
  meas tran b2 find v(trim2) at=306n
  meas tran b1 find v(trim1) at=306n
  meas tran b0 find v(trim0) at=306n
  meas tran rdy find v(ready) at=306n
  let tc = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let rd = rdy gt half
  echo "trim_code = $&tc"
  echo "ready = $&rd"
else
  tran 0.5n 42n 0 0.5n
  meas tran dr find v(dout) at=40n
  let dv = dr gt half
  echo "dout_read = $&dv"
end
.endc
.end
