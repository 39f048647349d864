drift bench: the channel calibrates, or reads at a loaded trim code while its trip is searched
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @KAVREL@
.include @ROOT@/benches/cells/eeprom_cell.spice
.include @ROOT@/benches/cells/eeprom_column.spice

.param ileak_na=10
.param tper=40n
.param tfirst=@TFIRST@
.csparam p_vddl={vddl}
.csparam p_tfirst={tfirst}

* supplies
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* digital inputs through kit buffers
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
vhi high_source 0 {vddl}
rhi high_source high_buffer_in 100
xbhi hi high_buffer_in vddla 0 sg13g2_buf_2

* channel: core, columns 0 and 1, the other 30 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo lo a0 @TRIM_PINS@ @MODE_PINS@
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
xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
csat trim_sat 0 10f
ctr4 trim4 0 10f
ctr3 trim3 0 10f
ctr2 trim2 0 10f
ctr1 trim1 0 10f
ctr0 trim0 0 10f

* array: row 0 of columns 0 and 1 at the searched current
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
vicell icell 0 dc @ICELL@  $ the search's bracket centre
xbl0 bl0 g0 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xbl1 bl1 g1 icell 0 eeprom_column_trip ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.include @ROOT@/benches/cells/step_guard.spice
@CONTROL@
.end
