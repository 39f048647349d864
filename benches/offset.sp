offset: the power-up trim search, then the trimmed and untrimmed trip points of a read
* Whole-channel bench on one mismatch sample (the row's samples = 30 draw
* them). From the DC operating point with both supplies up and RST_N low:
* reset is released at 5 ns and the calibration runs on BLCAL from the clock
* edge at 10 ns (CLK 25 MHz, 50 % duty); RD is high throughout, so READY
* (290 ns) is followed by a burst of reads of column 0, row 0, whose cell
* current the search sets between reads (benches/offset_search.inc):
* bisection of the trip point with the calibrated code (8 steps, 0.03 uA).
* Figures: offset_trimmed_ua; offset_untrimmed_ua (the trip at code 16 by
* the DAC's nominal step, less its half step), trim_code; a trip outside
* 5 +- 4 uA prints 4.

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param tper=40n
.param tfirst=330n
.csparam p_vddl={vddl}
.csparam p_tfirst={tfirst}

vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* ---- digital inputs: sources with 100 ps edges through 100 ohm into kit
* buffers (the bench's), which drive the channel's pins; TRIM_LD and
* TRIM_IN stay low (the search alters only vicell)
vclk clks 0 pulse(0 {vddl} 10n 100p 100p {0.5*tper-100p} {tper})
rclk clks clka 100
xbclk clk clka vddla 0 sg13g2_buf_2
vrst rsts 0 pwl(0 0 5n 0 5.1n {vddl})
rrst rsts rsta 100
xbrst rst_n rsta vddla 0 sg13g2_buf_2
vrd rds 0 {vddl}
rrd rds rda 100
xbrd rd rda vddla 0 sg13g2_buf_2
vlo los 0 0
rlo los loa 100
xblo lo loa vddla 0 sg13g2_buf_2
vld tlds 0 dc 0
xbld tld tlds vddla 0 sg13g2_buf_2
vt4 tin4s 0 dc 0
xbt4 tin4 tin4s vddla 0 sg13g2_buf_2
vt3 tin3s 0 dc 0
xbt3 tin3 tin3s vddla 0 sg13g2_buf_2
vt2 tin2s 0 dc 0
xbt2 tin2 tin2s vddla 0 sg13g2_buf_2
vt1 tin1s 0 dc 0
xbt1 tin1 tin1s vddla 0 sg13g2_buf_2
vt0 tin0s 0 dc 0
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

* the array: row 0 of column 0 (its Ion set by vicell, 1 V = 1 uA), the
* calibration and reference columns
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
xrlc wlcal wlcf 0 row_line
xrlr wlref wlrf 0 row_line
vone one 0 1
xg0 wlaf one g0 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
vicell icell 0 dc 5
xbl0 bl0 g0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 icell 0
+ eeprom_column_trip
xblc blcal gcal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u
xblr blref gref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u

.include offset_search.inc
.end
