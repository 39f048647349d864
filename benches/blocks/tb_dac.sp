tb_dac: kv_dac transfer, step, DNL, HALF unit and headroom

.param vddl=1.2
.param vsn=1.8
.param tc=20n

VDDH vddh 0 {vdd}
IIB vddh ib 1u

* sense nodes
VDL sain 0 {vsn}
VDLR saref 0 {vsn}

* code bits
VT0 t0s 0 pulse(0 {vdd} {tc} 100p 100p {tc-100p} {2*tc})
VT1 t1s 0 pulse(0 {vdd} {2*tc} 100p 100p {2*tc-100p} {4*tc})
VT2 t2s 0 pulse(0 {vdd} {4*tc} 100p 100p {4*tc-100p} {8*tc})
VT3 t3s 0 pulse(0 {vdd} {8*tc} 100p 100p {8*tc-100p} {16*tc})
VT4 t4s 0 pulse(0 {vdd} {16*tc} 100p 100p {16*tc-100p} {32*tc})
VT0B t0bs 0 pulse({vdd} 0 {tc} 100p 100p {tc-100p} {2*tc})
VT1B t1bs 0 pulse({vdd} 0 {2*tc} 100p 100p {2*tc-100p} {4*tc})
VT2B t2bs 0 pulse({vdd} 0 {4*tc} 100p 100p {4*tc-100p} {8*tc})
VT3B t3bs 0 pulse({vdd} 0 {8*tc} 100p 100p {8*tc-100p} {16*tc})
VT4B t4bs 0 pulse({vdd} 0 {16*tc} 100p 100p {16*tc-100p} {32*tc})
VHF hfs 0 pwl(0 0 {32*tc} 0 {32*tc+100p} {vdd})
VHFB hfbs 0 pwl(0 {vdd} {32*tc} {vdd} {32*tc+100p} 0)
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT0B t0bs t0b 1k
RT1B t1bs t1b 1k
RT2B t2bs t2b 1k
RT3B t3bs t3b 1k
RT4B t4bs t4b 1k
RHF hfs hf 1k
RHFB hfbs hfb 1k

* verify margin at the read level
VMA ma 0 {vdd}
VMAB mab 0 0
VMB mb 0 0
VMBB mbb 0 {vdd}

XDUT vddh 0 ib sain saref t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b hf hfb ma mab mb mbb kv_dac

.tran 0.5n 940n

.control
* sense nodes at 1.8 V
run
linearize i(VDL) i(VDLR)
* sink currents
let idl = -i(VDL)
let idr = -i(VDLR)
* sample 2 ns before each step
let d = vector(32)
let k = 0
while k < 32
  let n = 40*k + 36
  let d[k] = idl[n] - idr[n]
  let k = k + 1
end
let span = d[31] - d[0]
let stp = span/31
let dnl = 0
let mono = 1
let k = 0
while k < 31
  let s = d[k+1] - d[k]
  if abs(s/stp - 1) > dnl
    let dnl = abs(s/stp - 1)
  end
  if s <= 0
    let mono = 0
  end
  let k = k + 1
end
* total, hf low and high
let half = (idl[1876] + idr[1876]) - (idl[1276] + idr[1276])
let itot = idl[1876] + idr[1876]
let step_ua = stp*1e6
let span_ua = span*1e6
let half_ua = half*1e6
let itot_ua = itot*1e6
let dnl_lsb = dnl
let monotonic = mono
echo "step_ua = $&step_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "span_ua = $&span_ua"
echo "half_ua = $&half_ua"
echo "itot_ua = $&itot_ua"
echo "monotonic = $&monotonic"
let code0_ua = d[0]*1e6
let code31_ua = d[31]*1e6
echo "code0_ua = $&code0_ua"
echo "code31_ua = $&code31_ua"
* span kept past reset
set spanmid = $&span

* sense nodes at 0.75 V
alterparam vsn=0.75
reset
run
linearize i(VDL) i(VDLR)
let idl = -i(VDL)
let idr = -i(VDLR)
let d = vector(32)
let k = 0
while k < 32
  let n = 40*k + 36
  let d[k] = idl[n] - idr[n]
  let k = k + 1
end
let span = d[31] - d[0]
let stp = span/31
let dnl = 0
let k = 0
while k < 31
  let s = d[k+1] - d[k]
  if abs(s/stp - 1) > dnl
    let dnl = abs(s/stp - 1)
  end
  let k = k + 1
end
let step_low_ua = stp*1e6
let dnl_low_lsb = dnl
let sat_loss_pct = ($spanmid - span)/$spanmid*100
echo "step_low_ua = $&step_low_ua"
echo "dnl_low_lsb = $&dnl_low_lsb"
echo "sat_loss_pct = $&sat_loss_pct"
.endc

.end
