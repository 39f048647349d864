read: the channel calibrates, reads a burst, stands by, reads again, changes column and verifies
* the stimuli follow READ_PLAN and VERIFY_PLAN in benches/figures.py

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ierased_ua=10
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
vread read_source 0 pwl(0 0 275n 0 275.1n {vddl} 475n {vddl} 475.1n 0 555n 0 555.1n {vddl} 875n {vddl}
+ 875.1n 0 915n 0 915.1n {vddl})
rread read_source read_buffer_in 100
xread_buffer rd read_buffer_in bench_vddl 0 sg13g2_buf_2
vaddress0 a0_source 0 pwl(0 0 635n 0 635.1n {vddl} 675n {vddl} 675.1n 0 715n 0 715.1n {vddl})
raddress0 a0_source a0_buffer_in 100
xaddress0_buffer a0 a0_buffer_in bench_vddl 0 sg13g2_buf_2
vaddress1 a1_source 0 pwl(0 0 675n 0 675.1n {vddl})
raddress1 a1_source a1_buffer_in 100
xaddress1_buffer a1 a1_buffer_in bench_vddl 0 sg13g2_buf_2
vlow low_source 0 0
rlow low_source low_buffer_in 100
xlow_buffer lo low_buffer_in bench_vddl 0 sg13g2_buf_2

* mode: set before the clock's fall ahead of each verify read
vmode0 mode0_source 0 pwl(0 0 695n 0 695.1n {vddl} 775n {vddl} 775.1n 0)
rmode0 mode0_source mode0_buffer_in 100
xmode0_buffer mode0 mode0_buffer_in bench_vddl 0 sg13g2_buf_2
vmode1 mode1_source 0 pwl(0 0 815n 0 815.1n {vddl})
rmode1 mode1_source mode1_buffer_in 100
xmode1_buffer mode1 mode1_buffer_in bench_vddl 0 sg13g2_buf_2

* channel, columns 4-31 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo a1 a0 lo lo lo lo lo lo mode1 mode0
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
cload_trim_sat trim_sat 0 10f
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

* row and column decode
vdecode00 decode00 0 pwl(0 0 275n 0 275.1n 1 315n 1 315.1n 0 595n 0 595.1n 1 635n 1 635.1n 0)
vdecode01 decode01 0 pwl(0 0 315n 0 315.1n 1 355n 1 355.1n 0 555n 0 555.1n 1 595n 1 595.1n 0)
vdecode02 decode02 0 pwl(0 0 355n 0 355.1n 1 395n 1 395.1n 0)
vdecode03 decode03 0 pwl(0 0 395n 0 395.1n 1 435n 1 435.1n 0)
vdecode04 decode04 0 pwl(0 0 435n 0 435.1n 1 475n 1 475.1n 0)
vdecode10 decode10 0 pwl(0 0 635n 0 635.1n 1 675n 1 675.1n 0)
vdecode20 decode20 0 pwl(0 0 675n 0 675.1n 1 715n 1 715.1n 0)
vdecode30 decode30 0 pwl(0 0 715n 0 715.1n 1 755n 1 755.1n 0 795n 0 795.1n 1 835n 1 835.1n 0)
vdecode31 decode31 0 pwl(0 0 755n 0 755.1n 1 795n 1 795.1n 0)
vdecode32 decode32 0 pwl(0 0 835n 0 835.1n 1 875n 1 875.1n 0)
vdecode33 decode33 0 pwl(0 0 915n 0 915.1n 1)
vone one 0 1
xg00 wlaf decode00 g00 0 eeprom_row
xg01 wlaf decode01 g01 0 eeprom_row
xg02 wlaf decode02 g02 0 eeprom_row
xg03 wlaf decode03 g03 0 eeprom_row
xg04 wlaf decode04 g04 0 eeprom_row
xg10 wlaf decode10 g10 0 eeprom_row
xg20 wlaf decode20 g20 0 eeprom_row
xg30 wlaf decode30 g30 0 eeprom_row
xg31 wlaf decode31 g31 0 eeprom_row
xg32 wlaf decode32 g32 0 eeprom_row
xg33 wlaf decode33 g33 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row

* bit-line columns
xbl0 bl0 g00 g01 g02 g03 g04 0 0 0 0 eeprom_column ion0={ierased_ua*1u} ion1=1u
+ ion2={ierased_ua*1u} ion3=1u ion4={ierased_ua*1u} ileak={ileak_na*1n}
xbl1 bl1 g10 0 eeprom_column1 ion0=1u ileak={ileak_na*1n}
xbl2 bl2 g20 0 eeprom_column1 ion0={ierased_ua*1u} ileak={ileak_na*1n}
* verify cells, whatever ierased_ua is
xbl3 bl3 g30 g31 g32 g33 0 0 0 0 0 eeprom_column ion0=1u ion1=4u ion2=10u ion3=6u ileak={ileak_na*1n}
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.include cells/step_guard.spice

.control
* trtol 7, not xspice's 1: 60 % less cpu, figures within 0.09 ns
set xtrtol=7
* steps
tran 0.5n 970n 0 0.2n
set wr_vecnames
set wr_singlescale
wrdata read.dat v(clk) v(dout) v(wlaf) v(xcore.saen) v(xbl0.s8) v(xbl2.s8) v(xbl3.s8) v(ready) v(trim_sat) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdh)
.endc
.end
