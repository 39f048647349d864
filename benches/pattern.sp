pattern: the whole channel calibrates, then reads a checkerboard and its inverse on a column walk
* errors    wrong reads of the 32, DOUT taken 38 ns after each strobe
* iavg_ua   average current from VDDH and VDDL together over the 32 reads (the channel's own supplies)
* ibias_ua  VDDH current at t = 0 (a bias stuck at zero shows)
* The figures come from pattern.dat through benches/figures.py. Reset released at 5 ns, calibration
* from 10 ns, then 32 reads at 25 MHz (CLK 50 % duty) from tfirst: read k addresses column k mod 4,
* row k div 4, so the column changes at every read; rows 0-3 hold a checkerboard, rows 4-7 its inverse.

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ierased_ua=10
.param ileak_na=10
.param tper=40n
.param tfirst=290n

* supplies: the channel's, and the bench's own for its array and loads
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* digital inputs: 100 ps edges through 100 ohm into the bench's kit buffers; the inputs held low share one
* A1 A0 count the column, set 15 ns before each strobe
vclk clock_source 0 pulse(0 {vddl} 10n 100p 100p {0.5*tper-100p} {tper})
rclk clock_source clock_buffer_in 100
xbclk clk clock_buffer_in vddla 0 sg13g2_buf_2
vrst reset_source 0 pwl(0 0 5n 0 5.1n {vddl})
rrst reset_source reset_buffer_in 100
xbrst rst_n reset_buffer_in vddla 0 sg13g2_buf_2
vrd read_source 0 pwl(0 0 {tfirst-15n} 0 {tfirst-14.9n} {vddl})
rrd read_source read_buffer_in 100
xbrd rd read_buffer_in vddla 0 sg13g2_buf_2
va0 a0_source 0 pulse(0 {vddl} {tfirst+tper-15n} 100p 100p {tper-100p} {2*tper})
ra0 a0_source a0_buffer_in 100
xba0 a0 a0_buffer_in vddla 0 sg13g2_buf_2
va1 a1_source 0 pulse(0 {vddl} {tfirst+2*tper-15n} 100p 100p {2*tper-100p} {4*tper})
ra1 a1_source a1_buffer_in 100
xba1 a1 a1_buffer_in vddla 0 sg13g2_buf_2
vlo low_source 0 0
rlo low_source low_buffer_in 100
xblo lo low_buffer_in vddla 0 sg13g2_buf_2

* the channel: core, columns 0-3, and columns 4-31 lumped on one select
xcore vddh vddl 0 clk rst_n rd lo lo lo a1 a0 lo lo lo lo lo lo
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

* outputs' loads: DOUT into a kit flip-flop and 20 fF, the others 10 fF
xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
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
* decode of cell (column c, row r), read k = 4 r + c at tfirst + k tper; source lines run along the columns
vd00 d00 0 pulse(0 1 {tfirst+0*tper-15n} 100p 100p {tper-200p} 100u)
vd10 d10 0 pulse(0 1 {tfirst+1*tper-15n} 100p 100p {tper-200p} 100u)
vd20 d20 0 pulse(0 1 {tfirst+2*tper-15n} 100p 100p {tper-200p} 100u)
vd30 d30 0 pulse(0 1 {tfirst+3*tper-15n} 100p 100p {tper-200p} 100u)
vd01 d01 0 pulse(0 1 {tfirst+4*tper-15n} 100p 100p {tper-200p} 100u)
vd11 d11 0 pulse(0 1 {tfirst+5*tper-15n} 100p 100p {tper-200p} 100u)
vd21 d21 0 pulse(0 1 {tfirst+6*tper-15n} 100p 100p {tper-200p} 100u)
vd31 d31 0 pulse(0 1 {tfirst+7*tper-15n} 100p 100p {tper-200p} 100u)
vd02 d02 0 pulse(0 1 {tfirst+8*tper-15n} 100p 100p {tper-200p} 100u)
vd12 d12 0 pulse(0 1 {tfirst+9*tper-15n} 100p 100p {tper-200p} 100u)
vd22 d22 0 pulse(0 1 {tfirst+10*tper-15n} 100p 100p {tper-200p} 100u)
vd32 d32 0 pulse(0 1 {tfirst+11*tper-15n} 100p 100p {tper-200p} 100u)
vd03 d03 0 pulse(0 1 {tfirst+12*tper-15n} 100p 100p {tper-200p} 100u)
vd13 d13 0 pulse(0 1 {tfirst+13*tper-15n} 100p 100p {tper-200p} 100u)
vd23 d23 0 pulse(0 1 {tfirst+14*tper-15n} 100p 100p {tper-200p} 100u)
vd33 d33 0 pulse(0 1 {tfirst+15*tper-15n} 100p 100p {tper-200p} 100u)
vd04 d04 0 pulse(0 1 {tfirst+16*tper-15n} 100p 100p {tper-200p} 100u)
vd14 d14 0 pulse(0 1 {tfirst+17*tper-15n} 100p 100p {tper-200p} 100u)
vd24 d24 0 pulse(0 1 {tfirst+18*tper-15n} 100p 100p {tper-200p} 100u)
vd34 d34 0 pulse(0 1 {tfirst+19*tper-15n} 100p 100p {tper-200p} 100u)
vd05 d05 0 pulse(0 1 {tfirst+20*tper-15n} 100p 100p {tper-200p} 100u)
vd15 d15 0 pulse(0 1 {tfirst+21*tper-15n} 100p 100p {tper-200p} 100u)
vd25 d25 0 pulse(0 1 {tfirst+22*tper-15n} 100p 100p {tper-200p} 100u)
vd35 d35 0 pulse(0 1 {tfirst+23*tper-15n} 100p 100p {tper-200p} 100u)
vd06 d06 0 pulse(0 1 {tfirst+24*tper-15n} 100p 100p {tper-200p} 100u)
vd16 d16 0 pulse(0 1 {tfirst+25*tper-15n} 100p 100p {tper-200p} 100u)
vd26 d26 0 pulse(0 1 {tfirst+26*tper-15n} 100p 100p {tper-200p} 100u)
vd36 d36 0 pulse(0 1 {tfirst+27*tper-15n} 100p 100p {tper-200p} 100u)
vd07 d07 0 pulse(0 1 {tfirst+28*tper-15n} 100p 100p {tper-200p} 100u)
vd17 d17 0 pulse(0 1 {tfirst+29*tper-15n} 100p 100p {tper-200p} 100u)
vd27 d27 0 pulse(0 1 {tfirst+30*tper-15n} 100p 100p {tper-200p} 100u)
vd37 d37 0 pulse(0 1 {tfirst+31*tper-15n} 100p 100p {tper-200p} 100u)
xg00 wlaf d00 g00 0 eeprom_row
xg10 wlaf d10 g10 0 eeprom_row
xg20 wlaf d20 g20 0 eeprom_row
xg30 wlaf d30 g30 0 eeprom_row
xg01 wlaf d01 g01 0 eeprom_row
xg11 wlaf d11 g11 0 eeprom_row
xg21 wlaf d21 g21 0 eeprom_row
xg31 wlaf d31 g31 0 eeprom_row
xg02 wlaf d02 g02 0 eeprom_row
xg12 wlaf d12 g12 0 eeprom_row
xg22 wlaf d22 g22 0 eeprom_row
xg32 wlaf d32 g32 0 eeprom_row
xg03 wlaf d03 g03 0 eeprom_row
xg13 wlaf d13 g13 0 eeprom_row
xg23 wlaf d23 g23 0 eeprom_row
xg33 wlaf d33 g33 0 eeprom_row
xg04 wlaf d04 g04 0 eeprom_row
xg14 wlaf d14 g14 0 eeprom_row
xg24 wlaf d24 g24 0 eeprom_row
xg34 wlaf d34 g34 0 eeprom_row
xg05 wlaf d05 g05 0 eeprom_row
xg15 wlaf d15 g15 0 eeprom_row
xg25 wlaf d25 g25 0 eeprom_row
xg35 wlaf d35 g35 0 eeprom_row
xg06 wlaf d06 g06 0 eeprom_row
xg16 wlaf d16 g16 0 eeprom_row
xg26 wlaf d26 g26 0 eeprom_row
xg36 wlaf d36 g36 0 eeprom_row
xg07 wlaf d07 g07 0 eeprom_row
xg17 wlaf d17 g17 0 eeprom_row
xg27 wlaf d27 g27 0 eeprom_row
xg37 wlaf d37 g37 0 eeprom_row
vone one 0 1
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
* columns 0-3: rows 0-3 a checkerboard (erased where row + column is even),
* rows 4-7 its inverse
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
* calibration column: a reference cell (5 uA) on its calibration row
xblc blcal gcal 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
* reference column: the reference cell on the reference row
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.control
* steps of at most 0.2 ns (doc/notes/metastable_timestep.md)
tran 0.5n 1580n 0 0.2n
set wr_vecnames
set wr_singlescale
wrdata pattern.dat v(dout) i(vdh) i(vdl)
.endc
.end
