tb_dac_dnl: kv_dac, steps of the trim current over all 32 codes (DC)

VH vddh 0 {vdd}

* bias current
IIB vddh ib 1u
RIB vddh ib 50Meg

* sense nodes
VSI sain 0 0.75
VSR saref 0 {vdd-1.5}

* code lines
VC code 0 0
BT4 t4s 0 v = {vdd} * (floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
BT3 t3s 0 v = {vdd} * (floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
BT2 t2s 0 v = {vdd} * (floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
BT1 t1s 0 v = {vdd} * (floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
BT0 t0s 0 v = {vdd} * (floor(v(code) + 0.25) - 2*floor((v(code) + 0.25)/2))
BT4B t4bs 0 v = {vdd} - v(t4s)
BT3B t3bs 0 v = {vdd} - v(t3s)
BT2B t2bs 0 v = {vdd} - v(t2s)
BT1B t1bs 0 v = {vdd} - v(t1s)
BT0B t0bs 0 v = {vdd} - v(t0s)
VHF hfs 0 0
VHFB hfbs 0 {vdd}
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k
RT4B t4bs t4b 1k
RT3B t3bs t3b 1k
RT2B t2bs t2b 1k
RT1B t1bs t1b 1k
RT0B t0bs t0b 1k
RHF hfs hf 1k
RHFB hfbs hfb 1k

* verify margin at the read level
VMA ma 0 {vdd}
VMAB mab 0 0
VMB mb 0 0
VMBB mbb 0 {vdd}

XDUT vddh 0 ib sain saref t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b hf hfb ma mab mb mbb kv_dac

.control
set num_threads=1
dc vc 0 31 1
let d = i(vsr) - i(vsi)
let tot = -i(vsi) - i(vsr)
let stp = (d[31] - d[0])/31
let dnl = 0
let mono = 1
let c = 0
while c < 31
  let st = d[c+1] - d[c]
  if abs(st - stp) > dnl
    let dnl = abs(st - stp)
  end
  if st <= 0
    let mono = 0
  end
  let c = c + 1
end
let dnl_ua = dnl*1e6
let step_ua = stp*1e6
let monotonic = mono
let itot_ua = mean(tot)*1e6
echo "dnl_ua = $&dnl_ua"
echo "step_ua = $&step_ua"
echo "monotonic = $&monotonic"
echo "itot_ua = $&itot_ua"
.endc

.end
