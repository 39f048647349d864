tb_ls: kv_ls delay, charge a transition and static current

.param vddl=1.2
* parameter copies for control
.csparam p_vdd={vdd}
.csparam p_vddl={vddl}

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}

* input, high 2.1-7 ns
VSRC src 0 pwl(0 0 2n 0 2.1n {vddl} 7n {vddl} 7.1n 0)
RSRC src in 1k

XDUT in out outb vddl vddh 0 kv_ls

* output loads
COUT out 0 10f
COUTB outb 0 10f

.tran 5p 12n

.control
run
let vh50 = p_vdd/2
let vl50 = p_vddl/2
meas tran t_or trig v(in) val=$&vl50 rise=1 targ v(out) val=$&vh50 rise=1
meas tran t_of trig v(in) val=$&vl50 fall=1 targ v(out) val=$&vh50 fall=1
meas tran t_bf trig v(in) val=$&vl50 rise=1 targ v(outb) val=$&vh50 fall=1
meas tran t_br trig v(in) val=$&vl50 fall=1 targ v(outb) val=$&vh50 rise=1
* charge a transition
let isup = -i(VDDH) - i(VDDL)
meas tran q_r integ isup from=1.9n to=6n
meas tran q_f integ isup from=6.9n to=11n
* static current
meas tran i_h avg isup from=5.5n to=6.5n
meas tran i_l avg isup from=11.5n to=12n
let out_rise_ns = t_or*1e9
let out_fall_ns = t_of*1e9
let outb_fall_ns = t_bf*1e9
let outb_rise_ns = t_br*1e9
let delay_max_ns = max(max(t_or, t_of), max(t_bf, t_br))*1e9
let q_rise_fc = q_r*1e15
let q_fall_fc = q_f*1e15
let q_max_fc = max(q_r, q_f)*1e15
let istat_na = max(abs(i_h), abs(i_l))*1e9
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "q_rise_fc = $&q_rise_fc"
echo "q_fall_fc = $&q_fall_fc"
echo "q_max_fc = $&q_max_fc"
echo "istat_na = $&istat_na"
.endc

.end
