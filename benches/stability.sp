stability: loop gains of the clamp's replica loop, broken at VCLAMP, and of the bias block's loop

.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param standby=0
.param ileak_na=10

* supplies and bias
vdh vddh 0 {vdd}
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xsa_diode ibsa ibsa 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xtimer_diode ibtim ibtim 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* sense core, dac at mid-scale, margin at the read level
xclamp vddh 0 ibcl vref06 vclo vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref vddh kv_ref
xdac vddh 0 ibdac sain saref vddh 0 0 0 0 0 vddh vddh vddh vddh 0 vddh vddh 0 0 vddh kv_dac

* wire estimates, as in kavrel_core
cwire_sain sain 0 4.4f
cwire_saref saref 0 3.8f
cwire_sain_saref sain saref 3.8f

* clamp loop break at vclamp
lbreak vclo vclamp 1g
cinject vclamp inject 1
vinject inject 0 dc 0 ac 1

* addressed column
vselect sel 0 {(1 - standby) * vdd}
vselect_bar selb 0 {standby * vdd}
xsw bl dl dlh sel selb 0 0 0 kv_colsw
xcol bl g0 0 eeprom_column1 ileak={ileak_na*1n}
vrow_select row_select 0 {1 - standby}
vwordline wl 0 {vdd}
xrow wl row_select g0 0 eeprom_row
xswx blx dl dlh 0 vddh 0 0 0 kv_colsw m=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*ileak_na*1n)}
* reference column
xswr blref dlref dlh vddh 0 0 0 0 kv_colsw
xcolr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
vone one 0 1
xrowr wl one gref 0 eeprom_row

* bias loop instance
xbl vddh 0 vrbl iblcl ibldac iblsa ibltim kv_bias
xblg 0 vrbl 0 0 sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xblc iblcl iblcl 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbld ibldac ibldac 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbls iblsa iblsa 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xblt ibltim ibltim 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bias loop break
xp1o vddh pgi p1o vddh sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xp1co p1o pgi xbl.gn vddh sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
lbreak_bias xbl.pg pgi 1g
cinject_bias pgi inject_bias 1
vinject_bias inject_bias 0 dc 0 ac 1
* gate load on pg
cpgl xbl.pg vddh 1f

.control
set wr_vecnames
set wr_singlescale
* bias loop, the originals off
alter @n.xbl.xp1.nsg13_hv_pmos[mult] = 1e-9
alter @n.xbl.xp1c.nsg13_hv_pmos[mult] = 1e-9
op
let cg = @n.xp1o.nsg13_hv_pmos[cgg] + @n.xp1co.nsg13_hv_pmos[cgg]
alter cpgl = $&cg
ac dec 40 1 1g
let lg = -v(xbl.pg) / v(pgi)
let lgr = real(lg)
let lgi = imag(lg)
wrdata stability_bias.dat lgr lgi
reset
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
