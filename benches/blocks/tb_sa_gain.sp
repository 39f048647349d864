tb_sa_gain - kv_sa preamplifier: differential gain at two input common modes
* The inputs come from the mirror nodes' source impedance (20 kOhm, 60 fF
* each), at vdd-1.7 and vdd-0.7 (1.6 V and 2.6 V at 3.3 V), the ends of
* the SAIN/SAREF range. IB: 2 uA into the pin from the bias block's PMOS
* source. SAEN low (StrongARM in reset) from a buf_2; DOUT loaded by a
* flip-flop D input and 20 fF.
* Prints: gain, the preamplifier's differential gain (OP - ON over SAIN -
* SAREF at 10 kHz), the lower of the two common modes; vout_cm_v, the
* preamplifier's output common mode at the lower input common mode (the
* operating point: one hv NMOS VGS, below VDDL).

.param vddl=1.2
.param cmlo={vdd-1.7} cmhi={vdd-0.7}
.csparam cmhi={cmhi}

VH  vh  0 {vdd}
VL  vl  0 {vddl}
VLB vlb 0 {vddl}
IIB vh ib 2u

* inputs: common mode VCM, difference VDIF (AC), through the source impedance
VCM acm 0 {cmlo}
VDIF ain acm 0 AC 1
RIN  ain  sin  20k
CIN  sin  0    60f
RRF  acm  srf  20k
CRF  srf  0    60f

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
