stability: loop gain of the clamp's replica loop, broken at VCLAMP
* The OTA in kv_clamp drives VCLAMP, which sets the replica leg's bit-line
* node RBL; the OTA compares RBL with VREF06. The loop is broken between the
* OTA output (VCLO, with its dominant-pole MIM) and the gates on VCLAMP:
* a 1 GH inductor carries the DC operating point, a 1 F capacitor injects
* the test signal, and the loop gain is T = -V(VCLO)/V(VCLAMP). The gates
* present their real load (Mcc, Mcr, Mrep), each follower on its real line.
* Two states: a read (the column's erased cell on, one bit line on DL) and
* standby (all 32 bit lines on DL and the cell off), by alterparam.
* The bias block, DAC (code 16) and reference branch are the channel's.
*
* Figures (benches/figures.py, its post script, from the loop gain that the
* deck writes for each state): pm_deg, the worst phase margin of the two
* states; ugf_mhz, the unity-gain frequency there; dc_gain_db, the loop
* gain at 1 Hz.

.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param standby=0

vdh vddh 0 {vdd}
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
* the bias block's other outputs into their blocks' diodes (as in the channel)
xdsa ibsa ibsa 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xdtm ibtim ibtim 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

xcl vddh 0 ibcl vref06 vclo vclamp dl dlref sain saref kv_clamp
xref vddh 0 sain saref 0 vddh kv_ref
xdac vddh 0 ibdac dl dlref vddh 0 0 0 0 0 vddh vddh vddh vddh 0 vddh kv_dac

* loop break at VCLAMP
lbrk vclo vclamp 1g
cinj vclamp inj 1
vinj inj 0 dc 0 ac 1

* the addressed column (erased cell on row 0 while reading) and, in
* standby, the other 31 bit lines joined to DL
xsw bl dl vddh 0 0 0 kv_colsw
xcol bl g0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eeprom_column
vsel rsel 0 {1 - standby}
vwl wl 0 {vdd}
xrow wl rsel g0 0 eeprom_row
vsx selx 0 {standby * vdd}
xswx blx dl selx 0 0 0 kv_colsw m=31
cblx blx 0 {31*512f}
* reference column, its reference cell always on
xswr blref dlref vddh 0 0 0 kv_colsw
xcolr blref gref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eeprom_column ion0=5u
vone one 0 1
xrowr wl one gref 0 eeprom_row

.control
set wr_vecnames
set wr_singlescale
ac dec 40 1 1g
let lg = -v(vclo) / v(vclamp)
let lgr = real(lg)
let lgi = imag(lg)
wrdata stability_read.dat lgr lgi
alterparam standby = 1
reset
ac dec 40 1 1g
let lg = -v(vclo) / v(vclamp)
let lgr = real(lg)
let lgi = imag(lg)
wrdata stability_standby.dat lgr lgi
.endc
.end
