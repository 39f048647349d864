tb_clamp_level: kv_clamp, the level at which it holds an erased bit line

VH vddh 0 {vdd}

* bias, ib and vref06
IIB vddh ib 2u
RIB vddh ib 50Meg
VREF vr 0 0.6
RREF vr vref06 20k

* loop closed
XDUT vddh 0 ib vref06 vcl vcl dl dlref dlh sain saref kv_clamp
.ic v(vcl)=0

* diodes on sense nodes
XPI sain sain vddh vddh sg13_hv_pmos w=8u l=3u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XPR saref saref vddh vddh sg13_hv_pmos w=8u l=3u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* addressed line, erased cell
XSW dl vddh bl 0 sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
CBL bl 0 512f
BCELL bl 0 i = 10u * tanh(v(bl)/0.6) / tanh(1)

* reference line
XSWR dlref vddh blr 0 sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
CBLR blr 0 512f
BREF blr 0 i = 5u * tanh(v(blr)/0.6) / tanh(1)

* hold line leakage
RLKH dlh 0 1.875Meg
CLH dlh 0 1p

.control
set num_threads=1
tran 10n 12u 0 20n
meas tran vbl_erased_v avg v(bl) from=10u to=12u
meas tran vclamp_v avg v(vcl) from=10u to=12u
let ivh = -i(vh)*1e6
meas tran idd_ua avg ivh from=10u to=12u
.endc

.end
