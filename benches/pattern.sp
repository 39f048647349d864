pattern: the whole channel calibrates, then reads a checkerboard and its inverse, 32 reads in one burst
* Whole-channel bench (architecture section 6). From the DC operating point
* with both supplies up and RST_N low: reset is released at 5 ns, the
* calibration runs from the clock edge at 10 ns, then one burst of 32 reads
* of the critical column at 25 MHz: rows 0-15 hold a checkerboard (even rows
* erased) and rows 16-31 its inverse (odd rows erased). CLK has 50 % duty.
*
* Figures
*   errors     wrong reads of the 32 (DOUT read 38 ns after each strobe)
*   iavg_ua    average current from VDDH and VDDL together over the 32
*              reads (the channel's own supplies; the array's row driver,
*              the DOUT load and the input sources have their own)
*   ibias_ua   VDDH current at t = 0 (a bias stuck at zero shows)
* The deck writes the waveforms to pattern.dat; benches/figures.py (its post
* script, which holds the same plan of strobes) computes the figures.
* Columns 1-31 are never addressed: they are one kv_col of cols = 31 on one
* select, with 31 bit lines of 512 fF lumped.

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ierased_ua=10
.param tper=40n
.param tfirst=290n

* ---- supplies: the channel's, and the bench's own for its array and loads
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0

* ---- digital inputs: sources with 100 ps edges through 100 ohm into kit
* buffers (the bench's), which drive the channel's pins; the inputs held
* low throughout (A, TRIM_LD, TRIM_IN) share one
vclk clks 0 pulse(0 {vddl} 10n 100p 100p {0.5*tper-100p} {tper})
rclk clks clka 100
xbclk clk clka vddla 0 sg13g2_buf_2
vrst rsts 0 pwl(0 0 5n 0 5.1n {vddl})
rrst rsts rsta 100
xbrst rst_n rsta vddla 0 sg13g2_buf_2
vrd rds 0 pwl(0 0 {tfirst-15n} 0 {tfirst-14.9n} {vddl})
rrd rds rda 100
xbrd rd rda vddla 0 sg13g2_buf_2
vlo los 0 0
rlo los loa 100
xblo lo loa vddla 0 sg13g2_buf_2

* ---- the channel: core, column 0, and columns 1-31 lumped
xcore vddh vddl 0 clk rst_n rd lo lo lo lo lo lo lo lo lo lo lo
+ dout ready trim4 trim3 trim2 trim1 trim0 wlen blcal blref wlref wlcal wren dl dlref
+ seldn31 seldn30 seldn29 seldn28 seldn27 seldn26 seldn25 seldn24 seldn23 seldn22
+ seldn21 seldn20 seldn19 seldn18 seldn17 seldn16 seldn15 seldn14 seldn13 seldn12
+ seldn11 seldn10 seldn9 seldn8 seldn7 seldn6 seldn5 seldn4 seldn3 seldn2 seldn1 seldn0
+ kavrel_core
xc0 seldn0 bl0 dl wren vddl vddh 0 kv_col
xcx seldn1 blx dl wren vddl vddh 0 kv_col cols=31
cblx blx 0 {31*512f}

* ---- outputs' loads: DOUT into a kit flip-flop and 20 fF; the others 10 fF
xff ffq ffqn clk dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f
crdy ready 0 10f
ctr4 trim4 0 10f
ctr3 trim3 0 10f
ctr2 trim2 0 10f
ctr1 trim1 0 10f
ctr0 trim0 0 10f

* ---- the array: the addressed row's driver (a kv_wldrv copy on WLEN) and
* row lines; the critical column, the calibration and reference columns
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
xrlc wlcal wlcf 0 row_line
xrlr wlref wlrf 0 row_line
* row decode: row k is addressed for the read at tfirst + k*tper (static
* address, set in the idle half before its read)
vr0 r0 0 pulse(0 1 {tfirst+0*tper-15n} 100p 100p {tper-200p} 100u)
vr1 r1 0 pulse(0 1 {tfirst+1*tper-15n} 100p 100p {tper-200p} 100u)
vr2 r2 0 pulse(0 1 {tfirst+2*tper-15n} 100p 100p {tper-200p} 100u)
vr3 r3 0 pulse(0 1 {tfirst+3*tper-15n} 100p 100p {tper-200p} 100u)
vr4 r4 0 pulse(0 1 {tfirst+4*tper-15n} 100p 100p {tper-200p} 100u)
vr5 r5 0 pulse(0 1 {tfirst+5*tper-15n} 100p 100p {tper-200p} 100u)
vr6 r6 0 pulse(0 1 {tfirst+6*tper-15n} 100p 100p {tper-200p} 100u)
vr7 r7 0 pulse(0 1 {tfirst+7*tper-15n} 100p 100p {tper-200p} 100u)
vr8 r8 0 pulse(0 1 {tfirst+8*tper-15n} 100p 100p {tper-200p} 100u)
vr9 r9 0 pulse(0 1 {tfirst+9*tper-15n} 100p 100p {tper-200p} 100u)
vr10 r10 0 pulse(0 1 {tfirst+10*tper-15n} 100p 100p {tper-200p} 100u)
vr11 r11 0 pulse(0 1 {tfirst+11*tper-15n} 100p 100p {tper-200p} 100u)
vr12 r12 0 pulse(0 1 {tfirst+12*tper-15n} 100p 100p {tper-200p} 100u)
vr13 r13 0 pulse(0 1 {tfirst+13*tper-15n} 100p 100p {tper-200p} 100u)
vr14 r14 0 pulse(0 1 {tfirst+14*tper-15n} 100p 100p {tper-200p} 100u)
vr15 r15 0 pulse(0 1 {tfirst+15*tper-15n} 100p 100p {tper-200p} 100u)
vr16 r16 0 pulse(0 1 {tfirst+16*tper-15n} 100p 100p {tper-200p} 100u)
vr17 r17 0 pulse(0 1 {tfirst+17*tper-15n} 100p 100p {tper-200p} 100u)
vr18 r18 0 pulse(0 1 {tfirst+18*tper-15n} 100p 100p {tper-200p} 100u)
vr19 r19 0 pulse(0 1 {tfirst+19*tper-15n} 100p 100p {tper-200p} 100u)
vr20 r20 0 pulse(0 1 {tfirst+20*tper-15n} 100p 100p {tper-200p} 100u)
vr21 r21 0 pulse(0 1 {tfirst+21*tper-15n} 100p 100p {tper-200p} 100u)
vr22 r22 0 pulse(0 1 {tfirst+22*tper-15n} 100p 100p {tper-200p} 100u)
vr23 r23 0 pulse(0 1 {tfirst+23*tper-15n} 100p 100p {tper-200p} 100u)
vr24 r24 0 pulse(0 1 {tfirst+24*tper-15n} 100p 100p {tper-200p} 100u)
vr25 r25 0 pulse(0 1 {tfirst+25*tper-15n} 100p 100p {tper-200p} 100u)
vr26 r26 0 pulse(0 1 {tfirst+26*tper-15n} 100p 100p {tper-200p} 100u)
vr27 r27 0 pulse(0 1 {tfirst+27*tper-15n} 100p 100p {tper-200p} 100u)
vr28 r28 0 pulse(0 1 {tfirst+28*tper-15n} 100p 100p {tper-200p} 100u)
vr29 r29 0 pulse(0 1 {tfirst+29*tper-15n} 100p 100p {tper-200p} 100u)
vr30 r30 0 pulse(0 1 {tfirst+30*tper-15n} 100p 100p {tper-200p} 100u)
vr31 r31 0 pulse(0 1 {tfirst+31*tper-15n} 100p 100p {tper-200p} 100u)
vone one 0 1
xg0 wlaf r0 g0 0 eeprom_row
xg1 wlaf r1 g1 0 eeprom_row
xg2 wlaf r2 g2 0 eeprom_row
xg3 wlaf r3 g3 0 eeprom_row
xg4 wlaf r4 g4 0 eeprom_row
xg5 wlaf r5 g5 0 eeprom_row
xg6 wlaf r6 g6 0 eeprom_row
xg7 wlaf r7 g7 0 eeprom_row
xg8 wlaf r8 g8 0 eeprom_row
xg9 wlaf r9 g9 0 eeprom_row
xg10 wlaf r10 g10 0 eeprom_row
xg11 wlaf r11 g11 0 eeprom_row
xg12 wlaf r12 g12 0 eeprom_row
xg13 wlaf r13 g13 0 eeprom_row
xg14 wlaf r14 g14 0 eeprom_row
xg15 wlaf r15 g15 0 eeprom_row
xg16 wlaf r16 g16 0 eeprom_row
xg17 wlaf r17 g17 0 eeprom_row
xg18 wlaf r18 g18 0 eeprom_row
xg19 wlaf r19 g19 0 eeprom_row
xg20 wlaf r20 g20 0 eeprom_row
xg21 wlaf r21 g21 0 eeprom_row
xg22 wlaf r22 g22 0 eeprom_row
xg23 wlaf r23 g23 0 eeprom_row
xg24 wlaf r24 g24 0 eeprom_row
xg25 wlaf r25 g25 0 eeprom_row
xg26 wlaf r26 g26 0 eeprom_row
xg27 wlaf r27 g27 0 eeprom_row
xg28 wlaf r28 g28 0 eeprom_row
xg29 wlaf r29 g29 0 eeprom_row
xg30 wlaf r30 g30 0 eeprom_row
xg31 wlaf r31 g31 0 eeprom_row
xgc wlcf one gcal 0 eeprom_row
xgr wlrf one gref 0 eeprom_row
* critical column: checkerboard on rows 0-15, its inverse on rows 16-31
xbl0 bl0 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 0 eeprom_column
+ ion0={ierased_ua*1u} ion1=1u ion2={ierased_ua*1u} ion3=1u ion4={ierased_ua*1u} ion5=1u
+ ion6={ierased_ua*1u} ion7=1u ion8={ierased_ua*1u} ion9=1u ion10={ierased_ua*1u} ion11=1u
+ ion12={ierased_ua*1u} ion13=1u ion14={ierased_ua*1u} ion15=1u ion16=1u ion17={ierased_ua*1u}
+ ion18=1u ion19={ierased_ua*1u} ion20=1u ion21={ierased_ua*1u} ion22=1u ion23={ierased_ua*1u}
+ ion24=1u ion25={ierased_ua*1u} ion26=1u ion27={ierased_ua*1u} ion28=1u ion29={ierased_ua*1u}
+ ion30=1u ion31={ierased_ua*1u}
* calibration column: a reference cell (5 uA) on its calibration row
xblc blcal gcal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u
* reference column: the reference cell on the reference row
xblr blref gref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eeprom_column ion0=5u

.control
* Steps of at most 0.1 ns: with 0.5 ns the solver crossed the timer's comparator
* switching in one or two steps, and a few runs in sixty stopped there with
* "timestep too small" (doc/notes/metastable_timestep.md).
tran 0.5n 1580n 0 0.1n
set wr_vecnames
set wr_singlescale
wrdata pattern.dat v(dout) i(vdh) i(vdl)
.endc
.end
