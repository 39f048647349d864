tb_sa_gain: kv_sa preamplifier, differential gain at two input common modes

.param vddl=1.2
.param cmlo={vdd-1.7} cmhi={vdd-0.7}
.csparam cmhi={cmhi}

VH  vh  0 {vdd}
VL  vl  0 {vddl}
VLB vlb 0 {vddl}
IIB vh ib 2u

* inputs through mirror impedance
VCM acm 0 {cmlo}
VDIF ain acm 0 AC 1
RIN  ain  sin  20k
CIN  sin  0    60f
RRF  acm  srf  20k
CRF  srf  0    60f

* latch in reset
VEN  en 0 0
XEN  saen en vlb 0 sg13g2_buf_2

XDUT vh vl 0 ib sin srf saen dout kv_sa

XFF  q qn 0 dout vlb vlb 0 sg13g2_dfrbp_1
CDO  dout 0 20f

.control
set num_threads=1
op
let vcm = (v(xdut.op) + v(xdut.on)) / 2
set s_vcm = $&vcm
ac dec 1 10k 10k
let g = mag(v(xdut.op) - v(xdut.on)) / mag(v(sin) - v(srf))
let glo = vecmax(g)
set s_glo = $&glo
alter vcm dc = $&cmhi
op
ac dec 1 10k 10k
let g = mag(v(xdut.op) - v(xdut.on)) / mag(v(sin) - v(srf))
let gain = vecmax(g)
if $s_glo < gain
  let gain = $s_glo
end
let vout_cm_v = $s_vcm
echo "gain = $&gain"
echo "vout_cm_v = $&vout_cm_v"
.endc

.end
