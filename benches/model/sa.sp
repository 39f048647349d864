model bench, sense amplifier: preamplifier gain and decision time against input

.include @HEADER@
.include @NETLIST@
.include @KIT@

* supplies and bias
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vbench_vddl bench_vddl 0 {vddl}

xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xlcl ibcl ibcl 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlda ibdac ibdac 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlt ibtim ibtim 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwire_ibsa ibsa 0 10f

* inputs, sain = saref - x
vcm aref 0 @VCM@
vx aref ain ac 1 pwl(0 0
@XPWL@)
rin ain sin 20k
cin sin 0 60f
rrf aref srf 20k
crf srf 0 60f

* saen through timer gate
ven en 0 pulse(0 {vddl} 7.95n 100p 100p 3.4n 15n)
xen saen en bench_vddl bench_vddl 0 sg13g2_and2_1
cwire_saen saen 0 2.0f

* sense amplifier
xsa vddh vddl 0 ibsa sin srf saen dout kv_sa
xdout_flop flop_q flop_qn bench_vddl dout bench_vddl bench_vddl 0 sg13g2_dfrbp_1
cload_dout dout 0 20f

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
