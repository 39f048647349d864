stability: loop gains of the clamp's replica loop, broken at VCLAMP, and of the bias block's loop
* pm_deg          worst phase margin of the clamp loop's two states, read and idle
* ugf_mhz         its unity-gain frequency
* dc_gain_db      its loop gain at 1 Hz
* gain_margin_db  the bias loop's -20 log10 of its largest loop gain (below one everywhere: no phase margin)
* Clamp loop: broken between VCLO and the gates on VCLAMP (1 GH carries DC, 1 F injects),
* T = -V(VCLO)/V(VCLAMP). Bias loop: broken at P1/P1c's gates on a second kv_bias, T = -V(PG)/V(PGI).
* The figures come from the loop gains the deck writes, through benches/figures.py.

.include cells/eeprom_cell.spice
.include cells/eeprom_column.spice

.param vddl=1.2
.param standby=0
.param ileak_na=10

vdh vddh 0 {vdd}
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
* the bias block's other outputs into their blocks' diodes (as in the channel)
xdsa ibsa ibsa 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xdtm ibtim ibtim 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

xcl vddh 0 ibcl vref06 vclo vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref vddh kv_ref
xdac vddh 0 ibdac sain saref vddh 0 0 0 0 0 vddh vddh vddh vddh 0 vddh kv_dac
cwsi sain 0 4.4f
cwsr saref 0 3.8f
cwss sain saref 3.8f

* loop break at VCLAMP
lbrk vclo vclamp 1g
cinj vclamp inj 1
vinj inj 0 dc 0 ac 1

* the addressed column (erased cell) on DL while reading, on DLH when idle; 31 more lines on DLH
vsel sel 0 {(1 - standby) * vdd}
vselb selb 0 {standby * vdd}
xsw bl dl dlh sel selb 0 0 0 kv_colsw
xcol bl g0 0 eeprom_column1 ileak={ileak_na*1n}
vrsel rsel 0 {1 - standby}
vwl wl 0 {vdd}
xrow wl rsel g0 0 eeprom_row
xswx blx dl dlh 0 vddh 0 0 0 kv_colsw m=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*ileak_na*1n)}
* reference column, its reference cell always on
xswr blref dlref dlh vddh 0 0 0 0 kv_colsw
xcolr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}
vone one 0 1
xrowr wl one gref 0 eeprom_row

* bias block's loop, on its own instance: outputs into the blocks' diodes
xbl vddh 0 vrbl iblcl ibldac iblsa ibltim kv_bias
xblg 0 vrbl 0 0 sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xblc iblcl iblcl 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbld ibldac ibldac 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbls iblsa iblsa 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xblt ibltim ibltim 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* loop break at P1's gates: copies of XP1/XP1c with their gates on pgi; the originals go to mult 1e-9
xp1o vddh pgi p1o vddh sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xp1co p1o pgi xbl.gn vddh sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
lbrkb xbl.pg pgi 1g
cinjb pgi injb 1
vinjb injb 0 dc 0 ac 1
* P1/P1c's gate load left on PG (value set from their cgg at the operating point)
cpgl xbl.pg vddh 1f

.control
set wr_vecnames
set wr_singlescale
* bias block's loop: P1/P1c inside xbl off, their copies take the gates on pgi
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
