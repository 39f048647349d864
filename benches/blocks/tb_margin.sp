tb_margin: kv_dac verify margin at the sense nodes' read level (DC)

* supply and bias
vdh vddh 0 {vdd}
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xclamp_diode ibcl ibcl 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xsa_diode ibsa ibsa 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xtimer_diode ibtim ibtim 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
vibdac ibdac ibdac_in 0

* sense nodes at SAREF's read level
* SAREF sits one PMOS VSG below VDDH, 1.18-1.30 V at the reference side's 13 uA (tb_ref).
vsain sain 0 {vdd-1.25}
vsaref saref 0 {vdd-1.25}

* code 16, HALF off
vt4 t4 0 {vdd}
vt4b t4b 0 0
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}

* margin at the read level
vma ma 0 {vdd}
vmab mab 0 0
vmb mb 0 0
vmbb mbb 0 {vdd}

xdac vddh 0 ibdac_in sain saref t4 trim_low trim_low trim_low trim_low t4b trim_high trim_high trim_high trim_high trim_low trim_high ma mab mb mbb kv_dac

.control
set num_threads=1

* read
op
let difference = i(vsaref) - i(vsain)
let bias = i(vibdac)
let supply = v(vddh)
set read = $&difference
set ibdac = $&bias
set vh = $&supply

* program-verify: both groups on SAIN
alter vmb dc = $vh
alter vmbb dc = 0
op
let difference = i(vsaref) - i(vsain)
set program = $&difference

* erase-verify: both groups on SAREF
alter vma dc = 0
alter vmab dc = $vh
alter vmb dc = 0
alter vmbb dc = $vh
op
let difference = i(vsaref) - i(vsain)
set erase = $&difference

* both margins as positive moves of the trip away from the read's
let margin_pv_ua = ($program - $read)*1e6
let margin_ev_ua = ($read - $erase)*1e6
let margin_imbalance_ua = (margin_ev_ua - margin_pv_ua)/2
let margin_error_ua = max(abs(margin_pv_ua - 2.5), abs(margin_ev_ua - 2.5))
let ibdac_ua = $ibdac*1e6
echo "margin_pv_ua = $&margin_pv_ua"
echo "margin_ev_ua = $&margin_ev_ua"
echo "margin_imbalance_ua = $&margin_imbalance_ua"
echo "margin_error_ua = $&margin_error_ua"
echo "ibdac_ua = $&ibdac_ua"
.endc

.end
