tb_ref -- kv_ref mirror: copy error at the reference side's current
* err_pct   largest |I(SAIN)/I(SAREF) - 1| over 11, 13 and 15 uA, in %, with SAIN held at SAREF's voltage
* saref_v   SAREF at 13 uA, the diode's operating point
* EQ is open; the preamplifier's gates load each node with 15 fF.

VH  vh 0 {vdd}
VEQB eqbs 0 {vdd}
REQB eqbs eqb 2k

XDUT vh 0 sain saref eqb kv_ref

* reference side: Mcr's current and its 10 MOhm output resistance
VPR saref srf 0
IREF srf 0 13u
RREF srf 0 10Meg
CSR saref 0 15f
* cell side held at SAREF's voltage
ESI sih 0 saref 0 1
VPI sain sih 0
CSI sain 0 15f

.control
set num_threads=1
op
let saref_v = v(saref)
set s_saref = $&saref_v
dc iref 11u 15u 2u
let err = abs(i(vpi) / i(vpr) - 1) * 100
let err_pct = vecmax(err)
let saref_v = $s_saref
echo "err_pct = $&err_pct"
echo "saref_v = $&saref_v"
.endc

.end
