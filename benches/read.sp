read: the whole channel calibrates, reads a burst, stands by, reads again and changes column
* errors                wrong reads of the nine, DOUT taken 38 ns after each strobe
* access_erased_ns      CLK rise (50 %) to DOUT (50 %), worst erased read
* access_programmed_ns  the same, worst programmed read
* vbl_erased_min_v      lowest voltage at the selected erased cell, row at 90 % to SAEN (50 %)
* vbl_erased_max_v      highest, the same window
* cal_cycles            cycles from the edge that starts calibration until READY rises with TRIM settled
* trim_sat              1 if TRIM_SAT is high at any time after READY rises
* ibias_ua              VDDH current at t = 0 (a bias stuck at zero shows)
* The figures come from read.dat through benches/figures.py, whose plan of strobes is this deck's:
* reset released at 5 ns, calibration from 10 ns; reads every 40 ns from 290 ns (CLK 45 % duty):
*   290-450 ns  column 0, rows 0-4: E P E P E
*   490, 530    standby (RD low)
*   570, 610    column 0: P (row 1), the first read after standby, then E (row 0)
*   650, 690    P on column 1, E on column 2, lines that sat on the hold line until then

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ierased_ua=10
.param ileak_na=10
.param tper=40n

* supplies: the channel's, and the bench's own for its array and loads
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* digital inputs: 100 ps edges through 100 ohm into the bench's kit buffers; the inputs held low share one
vclk clock_source 0 pulse(0 {vddl} 10n 100p 100p {0.45*tper-100p} {tper})
rclk clock_source clock_buffer_in 100
xbclk clk clock_buffer_in vddla 0 sg13g2_buf_2
vrst reset_source 0 pwl(0 0 5n 0 5.1n {vddl})
rrst reset_source reset_buffer_in 100
xbrst rst_n reset_buffer_in vddla 0 sg13g2_buf_2
vrd read_source 0 pwl(0 0 275n 0 275.1n {vddl} 475n {vddl} 475.1n 0 555n 0 555.1n {vddl})
rrd read_source read_buffer_in 100
xbrd rd read_buffer_in vddla 0 sg13g2_buf_2
va0 a0_source 0 pwl(0 0 635n 0 635.1n {vddl} 675n {vddl} 675.1n 0)
ra0 a0_source a0_buffer_in 100
xba0 a0 a0_buffer_in vddla 0 sg13g2_buf_2
va1 a1_source 0 pwl(0 0 675n 0 675.1n {vddl})
ra1 a1_source a1_buffer_in 100
xba1 a1 a1_buffer_in vddla 0 sg13g2_buf_2
vlo low_source 0 0
rlo low_source low_buffer_in 100
xblo lo low_buffer_in vddla 0 sg13g2_buf_2

* the channel: core, columns 0-2, and columns 3-31 lumped on one select
xcore vddh vddl 0 clk rst_n rd lo lo lo a1 a0 lo lo lo lo lo lo
+ dout ready trim_sat trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref dlh
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22
+ seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12
+ seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ kavrel_core
xc0 seld0 bl0 dl dlh wren vddl vddh 0 kv_col
xc1 seld1 bl1 dl dlh wren vddl vddh 0 kv_col
xc2 seld2 bl2 dl dlh wren vddl vddh 0 kv_col
xcx seld3 blx dl dlh wren vddl vddh 0 kv_col cols=29
cblx blx 0 {29*512f}
rlkx blx 0 {0.6/(29*ileak_na*1n)}

* outputs' loads: DOUT into a kit flip-flop and 20 fF, the others 10 fF
xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
csat trim_sat 0 10f
ctr4 trim4 0 10f
ctr3 trim3 0 10f
ctr2 trim2 0 10f
ctr1 trim1 0 10f
ctr0 trim0 0 10f

* the array: the row's driver (a kv_wldrv on WLEN), row lines, the columns; every line leaks ileak_na
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
xrlc wlcal wlcf 0 row_line
xrlr wlref wlrf 0 row_line
* decode: a cell conducts only while its row and its column are addressed, set in the idle half
vr00 r00 0 pwl(0 0 275n 0 275.1n 1 315n 1 315.1n 0 595n 0 595.1n 1 635n 1 635.1n 0)
vr01 r01 0 pwl(0 0 315n 0 315.1n 1 355n 1 355.1n 0 555n 0 555.1n 1 595n 1 595.1n 0)
vr02 r02 0 pwl(0 0 355n 0 355.1n 1 395n 1 395.1n 0)
vr03 r03 0 pwl(0 0 395n 0 395.1n 1 435n 1 435.1n 0)
vr04 r04 0 pwl(0 0 435n 0 435.1n 1 475n 1 475.1n 0)
vr10 r10 0 pwl(0 0 635n 0 635.1n 1 675n 1 675.1n 0)
vr20 r20 0 pwl(0 0 675n 0 675.1n 1)
vone one 0 1
xg00 wlaf r00 g00 0 eeprom_row
xg01 wlaf r01 g01 0 eeprom_row
xg02 wlaf r02 g02 0 eeprom_row
xg03 wlaf r03 g03 0 eeprom_row
xg04 wlaf r04 g04 0 eeprom_row
xg10 wlaf r10 g10 0 eeprom_row
xg20 wlaf r20 g20 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
* column 0: rows 0-4 erased, programmed, erased, programmed, erased
xbl0 bl0 g00 g01 g02 g03 g04 0 0 0 0 eeprom_column ion0={ierased_ua*1u} ion1=1u
+ ion2={ierased_ua*1u} ion3=1u ion4={ierased_ua*1u} ileak={ileak_na*1n}
* column 1: row 0 programmed; column 2: row 0 erased
xbl1 bl1 g10 0 eeprom_column1 ion0=1u ileak={ileak_na*1n}
xbl2 bl2 g20 0 eeprom_column1 ion0={ierased_ua*1u} ileak={ileak_na*1n}
* calibration column: a reference cell (5 uA) on its calibration row
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
* reference column: the reference cell on the reference row
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.control
* steps of at most 0.2 ns (doc/notes/metastable_timestep.md)
tran 0.5n 730n 0 0.2n
set wr_vecnames
set wr_singlescale
wrdata read.dat v(clk) v(dout) v(wlaf) v(xcore.saen) v(xbl0.s8) v(xbl2.s8) v(ready) v(trim_sat) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdh)
.endc
.end
