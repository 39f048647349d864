* the power-up search alone: the code 5 ns before READY's edge, READY 5 ns after it
.control
let cal_half = p_vddl / 2
let cal_t_code = p_tfirst - 5n
let cal_t_ready = p_tfirst + 5n
let cal_t_end = p_tfirst + 10n
* steps as the read bench (drift.sp includes benches/cells/step_guard.spice)
tran 0.5n $&cal_t_end 0 0.2n
meas tran cal_c4 find v(trim4) at=$&cal_t_code
meas tran cal_c3 find v(trim3) at=$&cal_t_code
meas tran cal_c2 find v(trim2) at=$&cal_t_code
meas tran cal_c1 find v(trim1) at=$&cal_t_code
meas tran cal_c0 find v(trim0) at=$&cal_t_code
meas tran cal_ready find v(ready) at=$&cal_t_ready
let cal_code = 16*(cal_c4 gt cal_half) + 8*(cal_c3 gt cal_half) + 4*(cal_c2 gt cal_half) + 2*(cal_c1 gt cal_half) + (cal_c0 gt cal_half)
let cal_done = cal_ready gt cal_half
let cal_ib = -i(vdh)[0] * 1e6
echo "ibias_ua = $&cal_ib"
echo "ready = $&cal_done"
echo "trim_code = $&cal_code"
.endc
