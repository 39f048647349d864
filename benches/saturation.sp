saturation: the power-up search against a calibration cell beyond the trim DAC's reach

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ical_ua=1.5
.param ileak_na=10
.param tper=40n
.param tend=340n
.csparam p_tend={tend}
.csparam p_tper={tper}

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
vlow low_source 0 0
rlow low_source low_buffer_in 100
xlow_buffer lo low_buffer_in bench_vddl 0 sg13g2_buf_2

* channel, columns 1-31 lumped
xcore vddh vddl 0 clk rst_n lo lo lo lo lo lo lo lo lo lo lo lo lo lo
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
cload_trim_sat trim_sat 0 10f
cload_trim4 trim4 0 10f
cload_trim3 trim3 0 10f
cload_trim2 trim2 0 10f
cload_trim1 trim1 0 10f
cload_trim0 trim0 0 10f

* array model
xcal_row_line wlcal wlcf 0 row_line
xref_row_line wlref wlrf 0 row_line
vone one 0 1
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
xbl0 bl0 0 0 eeprom_column1 ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0={ical_ua*1u} ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.include cells/step_guard.spice

.control
* steps of at most 0.2 ns, under 0.1 ns while the latch decides (cells/step_guard.spice)
tran 0.5n $&p_tend 0 0.2n
let half = v(vddl)[0] / 2
meas tran t_start when v(clk) = $&half rise=1
meas tran t_ready when v(ready) = $&half rise=1
meas tran sat_low min v(trim_sat) from=$&t_ready to=$&p_tend
meas tran trim4_v find v(trim4) at=$&p_tend
meas tran trim3_v find v(trim3) at=$&p_tend
meas tran trim2_v find v(trim2) at=$&p_tend
meas tran trim1_v find v(trim1) at=$&p_tend
meas tran trim0_v find v(trim0) at=$&p_tend

* ngspice reads > as a redirect, so gt compares.
let trim_sat = sat_low gt half
let ready_cycles = floor((t_ready - t_start) / p_tper + 0.5)
let trim_code = 16 * (trim4_v gt half) + 8 * (trim3_v gt half) + 4 * (trim2_v gt half) + 2 * (trim1_v gt half) + (trim0_v gt half)
let ibias_ua = -i(vdh)[0] * 1e6
echo "trim_sat = $&trim_sat"
echo "ready_cycles = $&ready_cycles"
echo "trim_code = $&trim_code"
echo "ibias_ua = $&ibias_ua"
.endc
.end
