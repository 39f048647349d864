model bench, sense amplifier: preamplifier gain and decision time against input
* inputs at the sense nodes' idle level (@VCM@ V); nine reads of 15 ns: x = SAREF - SAIN ramps
* 1.5-7.5 ns, SAEN 8-11.5 ns, x back to 0 at 11.7 ns; x -20 mV, then +-3, +-10, +-30, +-500 mV

.include @HEADER@
.include @NETLIST@
.include @KIT@

vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vdla vddla 0 {vddl}

xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xlcl ibcl ibcl 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlda ibdac ibdac 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlt ibtim ibtim 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwsa ibsa 0 10f

* inputs: SAREF at the idle level, SAIN = SAREF - x
vcm aref 0 @VCM@
vx aref ain ac 1 pwl(0 0
@XPWL@)
rin ain sin 20k
cin sin 0 60f
rrf aref srf 20k
crf srf 0 60f

* SAEN: high 8-11.5 ns of each read, through the timer's output gate
ven en 0 pulse(0 {vddl} 7.95n 100p 100p 3.4n 15n)
xen saen en vddla vddla 0 sg13g2_and2_1
cwse saen 0 2.0f

xsa vddh vddl 0 ibsa sin srf saen dout kv_sa
xff ffq ffqn vddla dout vddla vddla 0 sg13g2_dfrbp_1
cdout dout 0 20f

.control
op
ac lin 1 10k 10k
let a_pre = mag(v(xsa.op) - v(xsa.on)) / mag(v(srf) - v(sin))
echo "a_pre = $&a_pre"
tran 10p 135n 0 100p
set wr_vecnames
set wr_singlescale
wrdata sa.dat v(saen) v(dout)
.endc
.end
