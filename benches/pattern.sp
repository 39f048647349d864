pattern: the whole channel calibrates, then reads a checkerboard and its inverse on a column walk
* the stimuli follow PATTERN_PLAN in benches/figures.py

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ierased_ua=10
.param ileak_na=10
.param tper=40n
.param tfirst=290n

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
vread read_source 0 pwl(0 0 {tfirst-15n} 0 {tfirst-14.9n} {vddl})
rread read_source read_buffer_in 100
xread_buffer rd read_buffer_in bench_vddl 0 sg13g2_buf_2
vaddress0 a0_source 0 pulse(0 {vddl} {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
raddress0 a0_source a0_buffer_in 100
xaddress0_buffer a0 a0_buffer_in bench_vddl 0 sg13g2_buf_2
vaddress1 a1_source 0 pulse(0 {vddl} {tfirst+2*tper-15n} 100p 100p {2*tper-100p} {4*tper})
raddress1 a1_source a1_buffer_in 100
xaddress1_buffer a1 a1_buffer_in bench_vddl 0 sg13g2_buf_2
vlow low_source 0 0
rlow low_source low_buffer_in 100
xlow_buffer lo low_buffer_in bench_vddl 0 sg13g2_buf_2

* channel, columns 4-31 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo a1 a0 lo lo lo lo lo lo lo lo
+ dout ready trim_sat trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref dlh
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22
+ seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12
+ seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ kavrel_core
xc0 seld0 bl0 dl dlh wren vddl vddh 0 kv_col
xc1 seld1 bl1 dl dlh wren vddl vddh 0 kv_col
xc2 seld2 bl2 dl dlh wren vddl vddh 0 kv_col
xc3 seld3 bl3 dl dlh wren vddl vddh 0 kv_col
xcx seld4 blx dl dlh wren vddl vddh 0 kv_col cols=28
cblx blx 0 {28*512f}
rlkx blx 0 {0.6/(28*ileak_na*1n)}

* output loads
xdout_flop flop_q flop_qn clk dout bench_vddl bench_vddl 0 sg13g2_dfrbp_1
cload_dout dout 0 20f
cload_ready ready 0 10f
cload_trim4 trim4 0 10f
cload_trim3 trim3 0 10f
cload_trim2 trim2 0 10f
cload_trim1 trim1 0 10f
cload_trim0 trim0 0 10f

* array rows
xrow_driver wlen wla bench_vddl bench_vddh 0 kv_wldrv
xrow_line wla wlaf 0 row_line
xcal_row_line wlcal wlcf 0 row_line
xref_row_line wlref wlrf 0 row_line

* column and row decode
vdecode00 decode00 0 pulse(0 1 {tfirst+0*tper-15n} 100p 100p {tper-200p} 100u)
vdecode10 decode10 0 pulse(0 1 {tfirst+1*tper-15n} 100p 100p {tper-200p} 100u)
vdecode20 decode20 0 pulse(0 1 {tfirst+2*tper-15n} 100p 100p {tper-200p} 100u)
vdecode30 decode30 0 pulse(0 1 {tfirst+3*tper-15n} 100p 100p {tper-200p} 100u)
vdecode01 decode01 0 pulse(0 1 {tfirst+4*tper-15n} 100p 100p {tper-200p} 100u)
vdecode11 decode11 0 pulse(0 1 {tfirst+5*tper-15n} 100p 100p {tper-200p} 100u)
vdecode21 decode21 0 pulse(0 1 {tfirst+6*tper-15n} 100p 100p {tper-200p} 100u)
vdecode31 decode31 0 pulse(0 1 {tfirst+7*tper-15n} 100p 100p {tper-200p} 100u)
vdecode02 decode02 0 pulse(0 1 {tfirst+8*tper-15n} 100p 100p {tper-200p} 100u)
vdecode12 decode12 0 pulse(0 1 {tfirst+9*tper-15n} 100p 100p {tper-200p} 100u)
vdecode22 decode22 0 pulse(0 1 {tfirst+10*tper-15n} 100p 100p {tper-200p} 100u)
vdecode32 decode32 0 pulse(0 1 {tfirst+11*tper-15n} 100p 100p {tper-200p} 100u)
vdecode03 decode03 0 pulse(0 1 {tfirst+12*tper-15n} 100p 100p {tper-200p} 100u)
vdecode13 decode13 0 pulse(0 1 {tfirst+13*tper-15n} 100p 100p {tper-200p} 100u)
vdecode23 decode23 0 pulse(0 1 {tfirst+14*tper-15n} 100p 100p {tper-200p} 100u)
vdecode33 decode33 0 pulse(0 1 {tfirst+15*tper-15n} 100p 100p {tper-200p} 100u)
vdecode04 decode04 0 pulse(0 1 {tfirst+16*tper-15n} 100p 100p {tper-200p} 100u)
vdecode14 decode14 0 pulse(0 1 {tfirst+17*tper-15n} 100p 100p {tper-200p} 100u)
vdecode24 decode24 0 pulse(0 1 {tfirst+18*tper-15n} 100p 100p {tper-200p} 100u)
vdecode34 decode34 0 pulse(0 1 {tfirst+19*tper-15n} 100p 100p {tper-200p} 100u)
vdecode05 decode05 0 pulse(0 1 {tfirst+20*tper-15n} 100p 100p {tper-200p} 100u)
vdecode15 decode15 0 pulse(0 1 {tfirst+21*tper-15n} 100p 100p {tper-200p} 100u)
vdecode25 decode25 0 pulse(0 1 {tfirst+22*tper-15n} 100p 100p {tper-200p} 100u)
vdecode35 decode35 0 pulse(0 1 {tfirst+23*tper-15n} 100p 100p {tper-200p} 100u)
vdecode06 decode06 0 pulse(0 1 {tfirst+24*tper-15n} 100p 100p {tper-200p} 100u)
vdecode16 decode16 0 pulse(0 1 {tfirst+25*tper-15n} 100p 100p {tper-200p} 100u)
vdecode26 decode26 0 pulse(0 1 {tfirst+26*tper-15n} 100p 100p {tper-200p} 100u)
vdecode36 decode36 0 pulse(0 1 {tfirst+27*tper-15n} 100p 100p {tper-200p} 100u)
vdecode07 decode07 0 pulse(0 1 {tfirst+28*tper-15n} 100p 100p {tper-200p} 100u)
vdecode17 decode17 0 pulse(0 1 {tfirst+29*tper-15n} 100p 100p {tper-200p} 100u)
vdecode27 decode27 0 pulse(0 1 {tfirst+30*tper-15n} 100p 100p {tper-200p} 100u)
vdecode37 decode37 0 pulse(0 1 {tfirst+31*tper-15n} 100p 100p {tper-200p} 100u)
xg00 wlaf decode00 g00 0 eeprom_row
xg10 wlaf decode10 g10 0 eeprom_row
xg20 wlaf decode20 g20 0 eeprom_row
xg30 wlaf decode30 g30 0 eeprom_row
xg01 wlaf decode01 g01 0 eeprom_row
xg11 wlaf decode11 g11 0 eeprom_row
xg21 wlaf decode21 g21 0 eeprom_row
xg31 wlaf decode31 g31 0 eeprom_row
xg02 wlaf decode02 g02 0 eeprom_row
xg12 wlaf decode12 g12 0 eeprom_row
xg22 wlaf decode22 g22 0 eeprom_row
xg32 wlaf decode32 g32 0 eeprom_row
xg03 wlaf decode03 g03 0 eeprom_row
xg13 wlaf decode13 g13 0 eeprom_row
xg23 wlaf decode23 g23 0 eeprom_row
xg33 wlaf decode33 g33 0 eeprom_row
xg04 wlaf decode04 g04 0 eeprom_row
xg14 wlaf decode14 g14 0 eeprom_row
xg24 wlaf decode24 g24 0 eeprom_row
xg34 wlaf decode34 g34 0 eeprom_row
xg05 wlaf decode05 g05 0 eeprom_row
xg15 wlaf decode15 g15 0 eeprom_row
xg25 wlaf decode25 g25 0 eeprom_row
xg35 wlaf decode35 g35 0 eeprom_row
xg06 wlaf decode06 g06 0 eeprom_row
xg16 wlaf decode16 g16 0 eeprom_row
xg26 wlaf decode26 g26 0 eeprom_row
xg36 wlaf decode36 g36 0 eeprom_row
xg07 wlaf decode07 g07 0 eeprom_row
xg17 wlaf decode17 g17 0 eeprom_row
xg27 wlaf decode27 g27 0 eeprom_row
xg37 wlaf decode37 g37 0 eeprom_row
vone one 0 1
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row

* checkerboard and inverse
xbl0 bl0 g00 g01 g02 g03 g04 g05 g06 g07 0 eeprom_column
+ ion0={ierased_ua*1u} ion1=1u ion2={ierased_ua*1u} ion3=1u
+ ion4=1u ion5={ierased_ua*1u} ion6=1u ion7={ierased_ua*1u} ileak={ileak_na*1n}
xbl1 bl1 g10 g11 g12 g13 g14 g15 g16 g17 0 eeprom_column
+ ion0=1u ion1={ierased_ua*1u} ion2=1u ion3={ierased_ua*1u}
+ ion4={ierased_ua*1u} ion5=1u ion6={ierased_ua*1u} ion7=1u ileak={ileak_na*1n}
xbl2 bl2 g20 g21 g22 g23 g24 g25 g26 g27 0 eeprom_column
+ ion0={ierased_ua*1u} ion1=1u ion2={ierased_ua*1u} ion3=1u
+ ion4=1u ion5={ierased_ua*1u} ion6=1u ion7={ierased_ua*1u} ileak={ileak_na*1n}
xbl3 bl3 g30 g31 g32 g33 g34 g35 g36 g37 0 eeprom_column
+ ion0=1u ion1={ierased_ua*1u} ion2=1u ion3={ierased_ua*1u}
+ ion4={ierased_ua*1u} ion5=1u ion6={ierased_ua*1u} ion7=1u ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.include cells/step_guard.spice

.control
* trtol 7, not xspice's 1: 60 % less cpu, figures within 0.09 ns
set xtrtol=7
* steps
tran 0.5n 1580n 0 0.2n
set wr_vecnames
set wr_singlescale
wrdata pattern.dat v(dout) i(vdh) i(vdl)
.endc
.end
