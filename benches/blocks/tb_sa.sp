tb_sa -- kv_sa sense amplifier: decisions, delay, preamp gain, current
* errors      wrong decisions, DOUT glitches, and reads whose StrongARM has not decided right 2 ns after SAEN
* t_dec_ns    worst SAEN 50 % to DOUT 50 %
* gain        preamp differential gain, the lower of the two input common modes
* vout_cm_v   preamp output common mode at the lower input common mode
* vout_max_v  highest preamp output over the run, below VDDL
* cin_ff      SAIN input capacitance at 10 MHz
* i_avg_ua    average current from VDDH and VDDL, IB included
* vos_mv      preamp input-referred offset to 0.01 mV, non-zero only in a mismatch run
* Seventeen 40 ns reads: inputs equal until 4 ns, SAIN at SAREF + dv by 10 ns, SAEN 11-20 ns;
* dv of +-20 mV, +-200 mV and +-1 V stays until the next read, at input common modes
* vdd-1.7 and vdd-0.7. DOUT = 1 expected when dv < 0.

.param vddl=1.2
.param cmlo={vdd-1.7} cmhi={vdd-0.7}
.csparam vddl={vddl}

* supplies: the cell's own, so that its current is measured alone
VH  vh  0 {vdd}
VL  vl  0 {vddl}
* logic around the cell (SAEN driver, DOUT flip-flop)
VLB vlb 0 {vddl}

* bias: the bias block's 2 uA source
IIB vh ib 2u

* inputs: SAREF level, SAIN = SAREF + dv
* VOFS moves both inputs for the AC analysis at the upper common mode
VOFS acm 0 0
VREF aref acm PWL(0 {cmlo} 320n {cmlo} 322n {cmhi})
VDIF ain aref AC 1 PWL(0 0 4n 0 10n 20m
+ 40n 20m 42n 0 44n 0 50n -20m
+ 80n -20m 82n 0 84n 0 90n 200m
+ 120n 200m 122n 0 124n 0 130n -200m
+ 160n -200m 162n 0 164n 0 170n 1
+ 200n 1 202n 0 204n 0 210n -20m
+ 240n -20m 242n 0 244n 0 250n -1
+ 280n -1 282n 0 284n 0 290n 20m
+ 320n 20m 322n 0 324n 0 330n -20m
+ 360n -20m 362n 0 364n 0 370n 20m
+ 400n 20m 402n 0 404n 0 410n -200m
+ 440n -200m 442n 0 444n 0 450n 200m
+ 480n 200m 482n 0 484n 0 490n -1
+ 520n -1 522n 0 524n 0 530n 20m
+ 560n 20m 562n 0 564n 0 570n {vdd-cmhi}
+ 600n {vdd-cmhi} 602n 0 604n 0 610n -20m
+ 640n -20m 642n 0 644n 0 650n -20m)
* source impedance of the mirror nodes: 20 kOhm and 60 fF each
RIN  ain  sin  20k
CIN  sin  0    60f
RRF  aref srf  20k
CRF  srf  0    60f
* 0 V probe: the current into the SAIN pin (input capacitance)
VPRB sin sinp 0

* SAEN: high 11-20 ns of each read, 100 ps edges, through a buf_2
VEN  en 0 PULSE(0 {vddl} 10.95n 100p 100p 8.9n 40n)
XEN  saen en vlb 0 sg13g2_buf_2

XDUT vh vl 0 ib sinp srf saen dout kv_sa

* DOUT load: a flip-flop D input and 20 fF
XFF  q qn 0 dout vlb vlb 0 sg13g2_dfrbp_1
CDO  dout 0 20f

.control
* preamp small signal at both common modes: gain at 10 kHz, SAIN's capacitance at 10 MHz
op
let vcm = (v(xdut.op) + v(xdut.on)) / 2
let vod = v(xdut.op) - v(xdut.on)
set s_vcm = $&vcm
set s_vod = $&vod
ac dec 1 10k 10Meg
let g = mag(v(xdut.op) - v(xdut.on)) / mag(v(sinp) - v(srf))
let c = imag(i(vprb)) / (2 * pi * frequency) / mag(v(sinp))
let glo = g[0]
let clo = c[3]
set s_glo = $&glo
set s_clo = $&clo
alter vofs dc = 1.0
op
ac dec 1 10k 10Meg
let g = mag(v(xdut.op) - v(xdut.on)) / mag(v(sinp) - v(srf))
let c = imag(i(vprb)) / (2 * pi * frequency) / mag(v(sinp))
let ghi = g[0]
let chi = c[3]
set s_ghi = $&ghi
set s_chi = $&chi
alter vofs dc = 0

* 5 ps output grid for the delay reading, 100 ps largest step
tran 5p 680n 0 100p
* current of the cell's supplies over reads 1-16
let qsup = integ(-(i(vh) + i(vl)))
let nt = length(time)
let n40 = mean(time le 40n) * nt - 1
let i_avg = (qsup[nt-1] - qsup[$&n40]) / (time[nt-1] - time[$&n40])
set s_iavg = $&i_avg
let vout_max = vecmax(v(xdut.op))
if vecmax(v(xdut.on)) > vout_max
  let vout_max = vecmax(v(xdut.on))
end
set s_vmax = $&vout_max
* the decisions, on a uniform 5 ps grid
linearize v(dout) v(saen) v(xdut.xa) v(xdut.xb)
let vth = vddl / 2
let tt = time
let dq = v(dout) gt vth
let en = v(saen) gt vth
let xa = v(xdut.xa)
let xb = v(xdut.xb)
compose expd values 0 1 0 1 0 1 1 0 1 0 1 0 1 0 0 1 1
let nerr = 0
let tdmax = 0
let k = 0
while k < 17
  * SAEN 50% of read k: the first grid point above vth after 5 ns into the read
  let tf = k * 40n + 5n
  let tse = 1 - vecmax((tt gt tf) * en * (1 - tt))
  let tend = tse + 40n
  if k = 16
    let tend = 680n
  end
  let e = expd[k]
  * the StrongARM's own decision 2 ns after SAEN: XA low for a 1, XB low for a 0
  let at2 = (tt ge tse + 2n) * (tt lt tse + 2n + 5p)
  let xak = vecmax(at2 * xa)
  let xbk = vecmax(at2 * xb)
  let right = (e * (xak lt vth) * (xbk gt vth)) + ((1 - e) * (xbk lt vth) * (xak gt vth))
  if right = 0
    let nerr = nerr + 1
    echo "read $&k: the latch has not decided for $&e 2 ns after SAEN"
  end
  * DOUT as the read starts (what the last decision left, right or wrong)
  let pre = vecmax(dq * (tt ge tse) * (tt lt tse + 5p))
  * wrong-side points of DOUT from SAEN to the next read's SAEN
  let win = (tt ge tse) * (tt lt tend)
  let wrong = win * (dq ne e)
  if pre = e
    * DOUT already right: it must not cross at all
    if vecmax(wrong) > 0
      let nerr = nerr + 1
      echo "read $&k: DOUT moved (a wrong decision or a glitch)"
    end
  else
    * a change: the last wrong-side point is the crossing, then DOUT holds
    let tdo = vecmax(wrong * tt) + 5p
    let td = tdo - tse
    if td > 5n
      let nerr = nerr + 1
      echo "read $&k: wrong decision"
    else
      if td > tdmax
        let tdmax = td
      end
      let tdps = td * 1e12
      echo "read $&k: DOUT to $&e after $&tdps ps"
    end
  end
  let k = k + 1
end

let errors = nerr
let t_dec_ns = tdmax * 1e9
let gain = $s_glo
if $s_ghi < gain
  let gain = $s_ghi
end
let vout_cm_v = $s_vcm
let vout_max_v = $s_vmax
let cin_ff = $s_clo * 1e15
if $s_chi * 1e15 > cin_ff
  let cin_ff = $s_chi * 1e15
end
let i_avg_ua = $s_iavg * 1e6
* the preamp's offset: its output difference at equal inputs over its gain
let vos_mv = floor(abs($s_vod / $s_glo) * 1e5 + 0.5) / 100
echo "errors = $&errors"
echo "t_dec_ns = $&t_dec_ns"
echo "gain = $&gain"
echo "vout_cm_v = $&vout_cm_v"
echo "vout_max_v = $&vout_max_v"
echo "cin_ff = $&cin_ff"
echo "i_avg_ua = $&i_avg_ua"
echo "vos_mv = $&vos_mv"
.endc

.end
