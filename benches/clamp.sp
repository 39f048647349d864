clamp: one erased read through the clamp path, from the operating point

.include ../cells/kavrel.spice
.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param ileak_na=10

* supply sources
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}

* strobe, row and column select
vstrobe strobe_source 0 pwl(0 0 2n 0 2.1n {vddl})
rstrobe strobe_source strobe_buffer_in 100
xstrobe_buffer stb strobe_buffer_in vddl 0 sg13g2_buf_2
xrow_enable_buffer wlen strobe_buffer_in vddl 0 sg13g2_buf_2
xselect_buffer seld strobe_buffer_in vddl 0 sg13g2_buf_2

* sense core, code 16, margin at the read level
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xclamp vddh 0 ibcl vref06 vclamp vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref eqhb kv_ref
xdac vddh 0 ibdac sain saref vddh 0 0 0 0 0 vddh vddh vddh vddh 0 vddh vddh 0 0 vddh kv_dac
xtim vddl 0 ibtim vref06 stb eq saen kv_timer
xleq eq eqh eqhb vddl vddh 0 kv_ls

* sense amplifier loads
xsa_diode ibsa ibsa 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xsa_gate_sain 0 sain 0 0 sg13_hv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
xsa_gate_saref 0 saref 0 0 sg13_hv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
cload_saen saen 0 20f

* wire estimates, as in kavrel_core
cwire_sain sain 0 4.4f
cwire_saref saref 0 3.8f
cwire_sain_saref sain saref 3.8f
cwire_eqhb eqhb 0 1.5f
cwire_saen saen 0 2.0f
cwire_eq eq 0 2.4f

* addressed and held columns
xc0 seld bl0 dl dlh 0 vddl vddh 0 kv_col
xcx 0 blx dl dlh 0 vddl vddh 0 kv_col cols=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*ileak_na*1n)}
xswr blref dlref dlh vddh 0 0 0 0 kv_colsw

* array model
xrow_driver wlen wla vddl vddh 0 kv_wldrv
xrow_line wla wlaf 0 row_line
vone one 0 1
xg0 wlaf one g0 0 eeprom_row
xgr vddh one gref 0 eeprom_row
xbl0 bl0 g0 0 eeprom_column1 ion0=10u ileak={ileak_na*1n}
xblr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

.control
op
let vr = v(vref06)
set vref06 = $&vr
tran 0.05n 18n 0 0.2n
let half = 0.9 * v(vddh)[0]
meas tran t_row when v(wlaf) = $&half rise=1
let sa = v(vddl)[0] / 2
meas tran t_sa when v(saen) = $&sa rise=1
meas tran vbl_erased_min_v min v(xbl0.s8) from=$&t_row to=$&t_sa
meas tran vbl_erased_max_v max v(xbl0.s8) from=$&t_row to=$&t_sa
echo "vref06_v = $vref06"
.endc
.end
