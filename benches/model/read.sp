model bench, transistor read: the whole channel reads column 0, its cell current set for each read
* the read bench's channel (benches/read.sp) reading column 0, its cell set 5 ns before each edge;
* CLK rises at 10 ns + k 40 ns, RST_N at 5 ns; @PLAN@; TRIM_LD and TRIM_IN: @TRIMS@

.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @KAVREL@
.include @ROOT@/benches/cells/eeprom_cell.spice
.include @ROOT@/benches/cells/eeprom_column.spice

.param ileak_na=10
.param tper=40n

* supplies: the channel's, and the bench's own for its array and loads
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* digital inputs: sources with 100 ps edges through 100 ohm into kit
* buffers, which drive the channel's pins
vclk clock_source 0 pulse(0 {vddl} 10n 100p 100p {0.45*tper-100p} {tper})
rclk clock_source clock_buffer_in 100
xbclk clk clock_buffer_in vddla 0 sg13g2_buf_2
vrst reset_source 0 pwl(0 0 5n 0 5.1n {vddl})
rrst reset_source reset_buffer_in 100
xbrst rst_n reset_buffer_in vddla 0 sg13g2_buf_2
vrd read_source 0 pwl(@RD@)
rrd read_source read_buffer_in 100
xbrd rd read_buffer_in vddla 0 sg13g2_buf_2
vlo low_source 0 0
rlo low_source low_buffer_in 100
xblo lo low_buffer_in vddla 0 sg13g2_buf_2
vhi high_source 0 {vddl}
rhi high_source high_buffer_in 100
xbhi hi high_buffer_in vddla 0 sg13g2_buf_2

* the channel: core, column 0, and columns 1-31 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo lo lo @TRIM_PINS@
+ dout ready trim_sat trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref dlh
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22
+ seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12
+ seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ kavrel_core
xc0 seld0 bl0 dl dlh wren vddl vddh 0 kv_col
xcx seld1 blx dl dlh wren vddl vddh 0 kv_col cols=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*ileak_na*1n)}

* outputs' loads: DOUT into a kit flip-flop and 20 fF; the others 10 fF
xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
ctr4 trim4 0 10f
ctr3 trim3 0 10f
ctr2 trim2 0 10f
ctr1 trim1 0 10f
ctr0 trim0 0 10f

* the array: the row driver and row lines; column 0's addressed cell,
* the calibration and reference columns
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
xrlc wlcal wlcf 0 row_line
xrlr wlref wlrf 0 row_line
vone one 0 1
vicell icell 0 pwl(@ICELL@)
xg0 wlaf one g0 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
xbl0 bl0 g0 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.control
* steps of at most 0.2 ns, as the read bench
tran 0.5n @TSTOP@ 0 0.2n
set wr_vecnames
set wr_singlescale
wrdata read.dat v(clk) v(dout) v(xcore.saen) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdh)
.endc
.end
