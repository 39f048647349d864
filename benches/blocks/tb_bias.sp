tb_bias: kv_bias at its operating point, its output compliance and its start-up from zero

.param vdd=3.3
.param ramp_us=1

* vddh, dc and ramp
VDDH vddh 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vru  ru 0 {ramp_us}

XDUT vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias

* vref06 gate load
XGcl 0 vref06 0 0 sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGt1 0 vref06 0 0 sg13_lv_nmos w=0.6u l=0.2u ad=0.2p as=0.2p pd=1.88u ps=1.88u
XGt2 0 vref06 0 0 sg13_lv_nmos w=0.6u l=0.2u ad=0.2p as=0.2p pd=1.88u ps=1.88u
Cwvr vref06 0 20f

* outputs into the blocks' diodes
Vmcl ibcl lcl 0
Vmda ibdac lda 0
Vmsa ibsa lsa 0
Vmti ibtim lti 0
XLcl lcl lcl 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLda lda lda 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLsa lsa lsa 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLti lti lti 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cwcl ibcl 0 10f
Cwda ibdac 0 10f
Cwsa ibsa 0 10f
Cwti ibtim 0 10f

.control
* Values carried across analyses are kept in variables, since each analysis makes a new plot.
op
let vr = v(vref06)
let i1 = i(vmcl)*1e6
let i2 = i(vmda)*1e6
let i3 = i(vmsa)*1e6
let i4 = i(vmti)*1e6
let idd = -i(vddh)*1e6
let isu = @n.xdut.xnsu.nsg13_hv_nmos[ids]*1e9
let isk = @n.xdut.xnk.nsg13_hv_nmos[ids]*1e12
echo "vref06_v = $&vr"
echo "ibcl_ua = $&i1"
echo "ibdac_ua = $&i2"
echo "ibsa_ua = $&i3"
echo "ibtim_ua = $&i4"
echo "idd_ua = $&idd"
echo "isu_na = $&isu"
echo "isk_pa = $&isk"
let tstop = (v(ru) + 20)*1e-6
let tmax = v(ru)*5e-9
let tend = v(ru)*1e-6
set tstop = $&tstop
set tmax = $&tmax
set tend = $&tend

* output compliance
set worst = 0
foreach k cl da sa ti
  op
  let lo = 0.5 - v(l$k)
  let hi = 1.2 - v(l$k)
  set lo = $&lo
  set hi = $&hi
  alter vm$k dc = $lo
  op
  let ilo = i(vm$k)
  set ilo = $&ilo
  alter vm$k dc = $hi
  op
  let d = abs(i(vm$k)/$ilo - 1)*100
  let w = $worst
  if d > w
    let w = d
  end
  set worst = $&w
  alter vm$k dc = 0
end
echo "icomp_pct = $worst"

* start-up from zero
tran 5n $tstop 0 $tmax uic
let n = length(time) - 1
let bad = abs(v(vref06)/v(vref06)[n] - 1) gt 0.01
foreach k cl da sa ti
  let bad = bad + (abs(i(vm$k)/i(vm$k)[n] - 1) gt 0.01)
end
let tbad = time*(bad gt 0)
let ts = (vecmax(tbad) - $tend)*1e6
if ts < 0
  let ts = 0
end
echo "settle_us = $&ts"
.endc
.end
