offset: the power-up trim search, then the trimmed and untrimmed trip points of a read

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ileak_na=10
.param tper=40n
.param tfirst=290n
.csparam p_vddl={vddl}
.csparam p_tfirst={tfirst}

* supply sources
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vbench_vddh bench_vddh 0 {vdd}
vbench_vddl bench_vddl 0 {vddl}
vwren wren 0 0

* digital inputs
vclock clock_source 0 pulse(0 {vddl} 10n 100p 100p {0.5*tper-100p} {tper})
rclock clock_source clock_buffer_in 100
xclock_buffer clk clock_buffer_in bench_vddl 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vddl})
rreset reset_source reset_buffer_in 100
xreset_buffer rst_n reset_buffer_in bench_vddl 0 sg13g2_buf_2
vread read_source 0 {vddl}
rread read_source read_buffer_in 100
xread_buffer rd read_buffer_in bench_vddl 0 sg13g2_buf_2
vaddress0 a0_source 0 pulse(0 {vddl} {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
raddress0 a0_source a0_buffer_in 100
xaddress0_buffer a0 a0_buffer_in bench_vddl 0 sg13g2_buf_2
vlow low_source 0 0
rlow low_source low_buffer_in 100
xlow_buffer lo low_buffer_in bench_vddl 0 sg13g2_buf_2

* channel, columns 2-31 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo lo a0 lo lo lo lo lo lo lo lo
+ dout ready trim_sat trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref dlh
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22
+ seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12
+ seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ kavrel_core
xc0 seld0 bl0 dl dlh wren vddl vddh 0 kv_col
xc1 seld1 bl1 dl dlh wren vddl vddh 0 kv_col
xcx seld2 blx dl dlh wren vddl vddh 0 kv_col cols=30
cblx blx 0 {30*512f}
rlkx blx 0 {0.6/(30*ileak_na*1n)}

* output loads
xdout_flop flop_q flop_qn clk dout bench_vddl bench_vddl 0 sg13g2_dfrbp_1
cload_dout dout 0 20f
cload_ready ready 0 10f
cload_trim4 trim4 0 10f
cload_trim3 trim3 0 10f
cload_trim2 trim2 0 10f
cload_trim1 trim1 0 10f
cload_trim0 trim0 0 10f

* array, searched cells
xrow_driver wlen wla bench_vddl bench_vddh 0 kv_wldrv
xrow_line wla wlaf 0 row_line
xcal_row_line wlcal wlcf 0 row_line
xref_row_line wlref wlrf 0 row_line
vdecode0 decode0 0 pulse(1 0 {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
vdecode1 decode1 0 pulse(0 1 {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
vone one 0 1
xg0 wlaf decode0 g0 0 eeprom_row
xg1 wlaf decode1 g1 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
vicell icell 0 dc 5
xbl0 bl0 g0 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xbl1 bl1 g1 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.include cells/step_guard.spice
.include offset_search.inc
.end
