tb_ref: kv_ref mirror copy error at the reference side's current

VH  vh 0 {vdd}

* equaliser open
VEQB eqbs 0 {vdd}
REQB eqbs eqb 2k

XDUT vh 0 sain saref eqb kv_ref

* reference side, the follower's current
VPR saref srf 0
IREF srf 0 13u
RREF srf 0 10Meg
CSR saref 0 15f
* cell side at saref's voltage
ESI sih 0 saref 0 1
VPI sain sih 0
CSI sain 0 15f

.control
set num_threads=1
op
let saref_v = v(saref)
set s_saref = $&saref_v
dc iref 11u 18u 1u
let err = abs(i(vpi) / i(vpr) - 1) * 100
let err_pct = vecmax(err)
let saref_v = $s_saref
echo "err_pct = $&err_pct"
echo "saref_v = $&saref_v"
.endc

.end
