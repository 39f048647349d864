offset: the power-up trim search, then the trimmed and untrimmed trip points of a read
* offset_trimmed_ua    |trip - 5 uA| at the calibrated code, from the search of offset_search.inc
* offset_untrimmed_ua  the trip at code 16 by the DAC's nominal step, less its half step
* trim_code            the code the calibration chose
* One mismatch sample a run. Reset released at 5 ns, calibration on BLCAL from 10 ns (CLK 50 % duty),
* then reads from 290 ns alternating between columns 0 and 1, whose cell currents the search sets.

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ileak_na=10
.param tper=40n
.param tfirst=290n
.csparam p_vddl={vddl}
.csparam p_tfirst={tfirst}

vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* digital inputs: 100 ps edges through 100 ohm into the bench's kit buffers; A4-A1, TRIM_LD, TRIM_IN held low
vclk clock_source 0 pulse(0 {vddl} 10n 100p 100p {0.5*tper-100p} {tper})
rclk clock_source clock_buffer_in 100
xbclk clk clock_buffer_in vddla 0 sg13g2_buf_2
vrst reset_source 0 pwl(0 0 5n 0 5.1n {vddl})
rrst reset_source reset_buffer_in 100
xbrst rst_n reset_buffer_in vddla 0 sg13g2_buf_2
vrd read_source 0 {vddl}
rrd read_source read_buffer_in 100
xbrd rd read_buffer_in vddla 0 sg13g2_buf_2
va0 a0_source 0 pulse(0 {vddl} {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
ra0 a0_source a0_buffer_in 100
xba0 a0 a0_buffer_in vddla 0 sg13g2_buf_2
vlo low_source 0 0
rlo low_source low_buffer_in 100
xblo lo low_buffer_in vddla 0 sg13g2_buf_2

xcore vddh vddl 0 clk rst_n rd lo lo lo lo a0 lo lo lo lo lo lo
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

xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
ctr4 trim4 0 10f
ctr3 trim3 0 10f
ctr2 trim2 0 10f
ctr1 trim1 0 10f
ctr0 trim0 0 10f

* the array: row 0 of columns 0 and 1, Ion set by vicell (1 V = 1 uA); every line leaks ileak_na
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
xrlc wlcal wlcf 0 row_line
xrlr wlref wlrf 0 row_line
vd0 d0 0 pulse(1 0 {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
vd1 d1 0 pulse(0 1 {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
vone one 0 1
xg0 wlaf d0 g0 0 eeprom_row
xg1 wlaf d1 g1 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
vicell icell 0 dc 5
xbl0 bl0 g0 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xbl1 bl1 g1 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.include offset_search.inc
.end
