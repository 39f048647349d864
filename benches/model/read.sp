model bench, transistor read: the whole channel reads column 0, its cell current set for each read

.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @KAVREL@
.include @ROOT@/benches/cells/eeprom_cell.spice
.include @ROOT@/benches/cells/eeprom_column.spice

.param ileak_na=10
.param tper=40n

* supply sources
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vbench_vddh bench_vddh 0 {vdd}
vbench_vddl bench_vddl 0 {vddl}
vwren wren 0 0

* digital inputs
vclock clock_source 0 pulse(0 {vddl} 10n 100p 100p {0.45*tper-100p} {tper})
rclock clock_source clock_buffer_in 100
xclock_buffer clk clock_buffer_in bench_vddl 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vddl})
rreset reset_source reset_buffer_in 100
xreset_buffer rst_n reset_buffer_in bench_vddl 0 sg13g2_buf_2
vread read_source 0 pwl(@RD@)
rread read_source read_buffer_in 100
xread_buffer rd read_buffer_in bench_vddl 0 sg13g2_buf_2
vlow low_source 0 0
rlow low_source low_buffer_in 100
xlow_buffer lo low_buffer_in bench_vddl 0 sg13g2_buf_2
vmode0 mode0_source 0 pwl(@MODE0@)
rmode0 mode0_source mode0_buffer_in 100
xmode0_buffer mode0 mode0_buffer_in bench_vddl 0 sg13g2_buf_2
vmode1 mode1_source 0 pwl(@MODE1@)
rmode1 mode1_source mode1_buffer_in 100
xmode1_buffer mode1 mode1_buffer_in bench_vddl 0 sg13g2_buf_2
vhigh high_source 0 {vddl}
rhigh high_source high_buffer_in 100
xhigh_buffer hi high_buffer_in bench_vddl 0 sg13g2_buf_2

* channel, columns 1-31 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo lo lo @TRIM_PINS@ mode1 mode0
+ dout ready trim_sat trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref dlh
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22
+ seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12
+ seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ kavrel_core
xc0 seld0 bl0 dl dlh wren vddl vddh 0 kv_col
xcx seld1 blx dl dlh wren vddl vddh 0 kv_col cols=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*ileak_na*1n)}

* output loads
xdout_flop flop_q flop_qn clk dout bench_vddl bench_vddl 0 sg13g2_dfrbp_1
cload_dout dout 0 20f
cload_ready ready 0 10f
cload_trim4 trim4 0 10f
cload_trim3 trim3 0 10f
cload_trim2 trim2 0 10f
cload_trim1 trim1 0 10f
cload_trim0 trim0 0 10f

* array model
xrow_driver wlen wla bench_vddl bench_vddh 0 kv_wldrv
xrow_line wla wlaf 0 row_line
xcal_row_line wlcal wlcf 0 row_line
xref_row_line wlref wlrf 0 row_line
vone one 0 1
vicell icell 0 pwl(@ICELL@)
xg0 wlaf one g0 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
xbl0 bl0 g0 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.include @ROOT@/benches/cells/step_guard.spice

.control
* steps as the read bench
tran 0.5n @TSTOP@ 0 0.2n
set wr_vecnames
set wr_singlescale
wrdata read.dat v(clk) v(dout) v(xcore.saen) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdh)
.endc
.end
