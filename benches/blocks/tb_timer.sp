tb_timer: kv_timer, EQ and SAEN timing from STB over four 40 ns cycles

.param vdd=3.3
.param vddl=1.2

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
* separate supply for stb and eq
VDRV vdrv 0 {vddl}

* bias current
XBIAS vddh 0 vref06 ibcl ibdac ibsa ibtb kv_bias
XLcl ibcl ibcl 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLda ibdac ibdac 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLsa ibsa ibsa 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* vref06 load
XGcl 0 vref06 0 0 sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cwvr vref06 0 20f
* ibtim through an ammeter
Cwit ibtb 0 5f
Vit ibtb ibtim 0

* stb, four cycles
Vsrc src 0 pwl(0 0 5n 0 5.1n {vddl} 25n {vddl} 25.1n 0
+ 45n 0 45.1n {vddl} 63n {vddl} 63.1n 0
+ 85n 0 85.1n {vddl} 107n {vddl} 107.1n 0
+ 125n 0 125.1n {vddl} 145n {vddl} 145.1n 0)
XBUF stb src vdrv 0 sg13g2_buf_2

XDUT vddl 0 ibtim vref06 stb eqo saen kv_timer

* eq and saen loads
XLS eqb eqo vdrv 0 sg13g2_inv_1
Cweq eqo 0 3f
Csa saen 0 20f

.tran 20p 150n

.control
run
let h = v(vddl)[0]/2
set h = $&h
let tsa = vector(4)
let teq = vector(4)
let tr = vector(4)
let tf = vector(4)
foreach k 1 2 3 4
  meas tran e$k trig v(stb) val=$h rise=$k targ v(eqo) val=$h fall=$k > /dev/null
  meas tran s$k trig v(stb) val=$h rise=$k targ v(saen) val=$h rise=$k > /dev/null
  meas tran r$k trig v(stb) val=$h fall=$k targ v(eqo) val=$h rise=$k > /dev/null
  meas tran f$k trig v(stb) val=$h fall=$k targ v(saen) val=$h fall=$k > /dev/null
end
let tsa[0] = s1
let tsa[1] = s2
let tsa[2] = s3
let tsa[3] = s4
let tr[0] = r1
let tr[1] = r2
let tr[2] = r3
let tr[3] = r4
let tf[0] = f1
let tf[1] = f2
let tf[2] = f3
let tf[3] = f4
meas tran ivl avg i(vddl) from=45.1n to=125.1n > /dev/null
meas tran iit avg i(vit) from=45.1n to=125.1n > /dev/null
let t_eq = e4*1e9
let t_sa = s4*1e9
let spread = (vecmax(tsa) - vecmin(tsa))*1e9
let t_eqr = vecmax(tr)*1e9
let t_saf = vecmax(tf)*1e9
let itim = (iit - ivl)*1e6
echo "t_eq_ns = $&t_eq"
echo "t_sa_ns = $&t_sa"
echo "t_sa_spread_ns = $&spread"
echo "t_eqr_ns = $&t_eqr"
echo "t_saf_ns = $&t_saf"
echo "itimer_ua = $&itim"
.endc
.end
