startup: the channel's bias, VREF06 and VCLAMP from zero supplies, ramped together or one first

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ramp_us=1
.param ileak_na=10

* vddl ramp delay
.param vddl_delay_us=0
* abs() stands in for a minus sign after '?', because ngspice misread '? -x' and VDDH never rose.
.param vddh_start_us={vddl_delay_us < 0 ? abs(vddl_delay_us) : 0}
.param vddl_start_us={vddl_delay_us > 0 ? vddl_delay_us : 0}
.param tend_us={max(vddh_start_us, vddl_start_us) + ramp_us + 20}
.csparam p_tend={tend_us*1u}

* supplies ramped from zero
vdh vddh 0 pwl(0 0 {ramp_us*1u} {vdd}) td={vddh_start_us*1u}
vdl vddl 0 pwl(0 0 {ramp_us*1u} {vddl}) td={vddl_start_us*1u}

* inputs held low
vlow low_source 0 0
rlow low_source low_buffer_in 100
xlow_buffer lo low_buffer_in vddl 0 sg13g2_buf_2
vwren wren 0 0

* channel, columns 1-31 lumped
xcore vddh vddl 0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ dout ready trim_sat trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref dlh
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22
+ seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12
+ seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ kavrel_core
xc0 seld0 bl0 dl dlh wren vddl vddh 0 kv_col
xcx seld1 blx dl dlh wren vddl vddh 0 kv_col cols=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*ileak_na*1n)}
cload_dout dout 0 20f

* array model
xcal_row_line wlcal wlcf 0 row_line
xref_row_line wlref wlrf 0 row_line
vone one 0 1
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
xbl0 bl0 0 0 eeprom_column1 ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

* step guard while vddl rises, where the latches resolve
.param guard_period={max(10n, ramp_us*0.5n)}  $ steps under a tenth of it: 1 ns on 1 us ramps, 5 ns on 100 us
.param guard_from={ramp_us > 10 ? 0.45 : 0.2}  $ every near miss seen: 51-76 % of vddl on 100 us ramps, 25-79 % on 1 us
.param guard_span={ramp_us > 10 ? 0.4 : 0.7}
.param guard_start={(vddl_start_us + guard_from*ramp_us)*1u}
.param guard_count={floor(guard_span*ramp_us*1u/guard_period)}
vstep_guard step_guard 0 pulse(0 0 {guard_start} {guard_period/4} {guard_period/4} {guard_period/4} {guard_period} {guard_count})

.control
tran 10n $&p_tend 0 50n
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(vddh) v(vddl) i(vdh) v(xcore.vref06) v(xcore.vclamp)
.endc
.end
