model bench, sense nodes: clamp, reference branch, trim DAC and sense amplifier around SAIN and SAREF, a cell current step

.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @KAVREL@
.include @ROOT@/benches/cells/eeprom_cell.spice
.include @ROOT@/benches/cells/eeprom_column.spice

.param icell_ua=5.5
.param ileak_na=10

* supply sources
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vbench_vddh bench_vddh 0 {vdd}
vbench_vddl bench_vddl 0 {vddl}
vwren wren 0 0
vlow lo 0 0

* sense core, code 16, margin at the read level
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xclamp vddh 0 ibcl vref06 vclamp vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref eqhb kv_ref
vt4 t4 0 {vdd}
vt4b t4b 0 0
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
xdac vddh 0 ibdac sain saref t4 trim_low trim_low trim_low trim_low t4b trim_high trim_high trim_high trim_high trim_low trim_high trim_high trim_low trim_low trim_high kv_dac
xsa vddh vddl 0 ibsa sain saref saen dout kv_sa
cload_dout dout 0 20f

* wire estimates, as in kavrel_core
cwire_dl dl 0 20f
cwire_dlref dlref 0 20f
cwire_dlh dlh 0 20f
cwire_vref06 vref06 0 10f
cwire_ibcl ibcl 0 10f
cwire_ibdac ibdac 0 10f
cwire_ibsa ibsa 0 10f
cwire_sain sain 0 4.4f
cwire_saref saref 0 3.8f
cwire_sain_saref sain saref 3.8f
cwire_eqhb eqhb 0 1.5f
cwire_saen saen 0 2.0f

* logic outputs at 1 ns
vlogic stbd 0 pwl(0 0 1n 0 1.1n {vddl})
xbst stb stbd vddl 0 sg13g2_buf_2
xtim vddl 0 ibtim vref06 stb eqt saen kv_timer
xleq eqt eqh eqhb vddl vddh 0 kv_ls
cwire_ibtim ibtim 0 10f
cwire_eq eqt 0 2.4f

* column 0 and its row
xc0 stbd bl0 dl dlh wren vddl vddh 0 kv_col
xbwl wlen stbd vddl 0 sg13g2_buf_2
xrow_driver wlen wla bench_vddl bench_vddh 0 kv_wldrv
xrow_line wla wlaf 0 row_line
vicell icell 0 {icell_ua}
vone one 0 1
xg0 wlaf one g0 0 eeprom_row
xbl0 bl0 g0 icell 0 eeprom_column_trip ileak={ileak_na*1n}

* columns on the hold line
xcx lo blx dl dlh wren vddl vddh 0 kv_col cols=32
cblx blx 0 {32*512f}
rlkx blx 0 {0.6/(32*ileak_na*1n)}

* reference column
xswr blref dlref dlh vddh 0 wren 0 0 kv_colsw
xgr vddh one gref 0 eeprom_row
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.control
set wr_vecnames
set wr_singlescale
alterparam icell_ua=@IHI@
reset
tran 20p 22n 0 100p
wrdata sense_hi.dat v(sain) v(saref) v(eqh)
alterparam icell_ua=@ILO@
reset
tran 20p 22n 0 100p
wrdata sense_lo.dat v(sain) v(saref) v(eqh)
.endc
.end
