model bench, sense nodes: clamp, reference branch, trim DAC and sense amplifier around SAIN and SAREF, a cell current step
* at 1 ns the logic's outputs rise: column 0 joins DL, its row rises, STB starts the timer;
* two runs, the cell at @IHI@ and @ILO@ uA against the 5 uA reference; model_bench.py fits SAREF - SAIN

.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @KAVREL@
.include @ROOT@/benches/cells/eeprom_cell.spice
.include @ROOT@/benches/cells/eeprom_column.spice

.param icell_ua=5.5
.param ileak_na=10

vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdha vddha 0 {vdd}
vdla vddla 0 {vddl}
vwr wren 0 0
vlo lo 0 0

* the sense core as in kavrel_core, with its wire estimates; the DAC at
* code 16 (T4 high, the others low), HALF off
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xclamp vddh 0 ibcl vref06 vclamp vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref eqhb kv_ref
vt4 t4 0 {vdd}
vt4b t4b 0 0
vtlo tlo 0 0
vthi thi 0 {vdd}
xdac vddh 0 ibdac sain saref t4 tlo tlo tlo tlo t4b thi thi thi thi tlo thi kv_dac
xsa vddh vddl 0 ibsa sain saref saen dout kv_sa
cdout dout 0 20f
cwdl dl 0 20f
cwdr dlref 0 20f
cwdh dlh 0 20f
cwvr vref06 0 10f
cwcl ibcl 0 10f
cwda ibdac 0 10f
cwsa ibsa 0 10f
cwsi sain 0 4.4f
cwsr saref 0 3.8f
cwss sain saref 3.8f
cweb eqhb 0 1.5f
cwse saen 0 2.0f

* the logic's outputs at 1 ns: STB to the timer, EQ to the equaliser
vlogic stbd 0 pwl(0 0 1n 0 1.1n {vddl})
xbst stb stbd vddl 0 sg13g2_buf_2
xtim vddl 0 ibtim vref06 stb eqt saen kv_timer
xleq eqt eqh eqhb vddl vddh 0 kv_ls
cwtm ibtim 0 10f
cweq eqt 0 2.4f

* column 0 and its row
xc0 stbd bl0 dl dlh wren vddl vddh 0 kv_col
xbwl wlen stbd vddl 0 sg13g2_buf_2
xwla wlen wla vddla vddha 0 kv_wldrv
xrla wla wlaf 0 row_line
vicell icell 0 {icell_ua}
vone one 0 1
xg0 wlaf one g0 0 eeprom_row
xbl0 bl0 g0 icell 0 eeprom_column_trip ileak={ileak_na*1n}

* 31 columns and the calibration column on the hold line
xcx lo blx dl dlh wren vddl vddh 0 kv_col cols=32
cblx blx 0 {32*512f}
rlkx blx 0 {0.6/(32*ileak_na*1n)}

* reference column: its switch on, its row up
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
