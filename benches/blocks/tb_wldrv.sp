tb_wldrv: kv_wldrv edges and delays into one row's line

.param vddl=1.2
* parameter copies for control
.csparam p_vdd={vdd}
.csparam p_vddl={vddl}

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}

* input, high 2.1-12 ns
VSRC src 0 pwl(0 0 2n 0 2.1n {vddl} 12n {vddl} 12.1n 0)
RSRC src in 1k

XDUT in wl vddl vddh 0 kv_wldrv

* row line, 8 segments
C0 wl 0 32f
R1 wl w1 1k
C1 w1 0 64f
R2 w1 w2 1k
C2 w2 0 64f
R3 w2 w3 1k
C3 w3 0 64f
R4 w3 w4 1k
C4 w4 0 64f
R5 w4 w5 1k
C5 w5 0 64f
R6 w5 w6 1k
C6 w6 0 64f
R7 w6 w7 1k
C7 w7 0 64f
R8 w7 w8 1k
C8 w8 0 32f

.tran 5p 22n

.control
run
let vl50 = p_vddl/2
let vh10 = p_vdd*0.1
let vh50 = p_vdd*0.5
let vh90 = p_vdd*0.9
meas tran e_r trig v(wl) val=$&vh10 rise=1 targ v(wl) val=$&vh90 rise=1
meas tran e_f trig v(wl) val=$&vh90 fall=1 targ v(wl) val=$&vh10 fall=1
meas tran d_r trig v(in) val=$&vl50 rise=1 targ v(wl) val=$&vh50 rise=1
meas tran d_f trig v(in) val=$&vl50 fall=1 targ v(wl) val=$&vh50 fall=1
meas tran fe_r trig v(w8) val=$&vh10 rise=1 targ v(w8) val=$&vh90 rise=1
meas tran fe_f trig v(w8) val=$&vh90 fall=1 targ v(w8) val=$&vh10 fall=1
meas tran fd_r trig v(in) val=$&vl50 rise=1 targ v(w8) val=$&vh50 rise=1
meas tran fd_f trig v(in) val=$&vl50 fall=1 targ v(w8) val=$&vh50 fall=1
* charge a pulse
let isup = -i(VDDH) - i(VDDL)
meas tran q_p integ isup from=1.9n to=21.9n
let wl_rise_ns = e_r*1e9
let wl_fall_ns = e_f*1e9
let delay_rise_ns = d_r*1e9
let delay_fall_ns = d_f*1e9
let far_rise_ns = fe_r*1e9
let far_fall_ns = fe_f*1e9
let far_delay_rise_ns = fd_r*1e9
let far_delay_fall_ns = fd_f*1e9
let q_pulse_pc = q_p*1e12
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "far_rise_ns = $&far_rise_ns"
echo "far_fall_ns = $&far_fall_ns"
echo "far_delay_rise_ns = $&far_delay_rise_ns"
echo "far_delay_fall_ns = $&far_delay_fall_ns"
echo "q_pulse_pc = $&q_pulse_pc"
.endc

.end
