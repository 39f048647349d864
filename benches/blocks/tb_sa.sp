tb_sa: kv_sa, 17 reads of +-20 mV to +-1 V on a current-driven sense node

.param vddl=1.2
.param cmlo={vdd-1.7} cmhi={vdd-0.7}
.csparam vddl={vddl}

VH  vh  0 {vdd}
VL  vl  0 {vddl}
VLB vlb 0 {vddl}
IIB vh ib 2u

* sense nodes
* 115 fF each with kv_sa's own 11 fF stays below the least C_SAIN that the model bench fits on the extracted core.
.param csense=115f
.param kdv={(csense + 11f) / 6.9n}
CSI  sin 0 {csense}
CSR  srf 0 {csense}
* saref mirror diode
VOFS acm 0 0
VREF aref acm PWL(0 {cmlo} 300n {cmlo} 301n {cmhi})
RRF  aref srf 15k
* Both nodes are held to the new common mode through 100 Ohm for 16 ns, as the diode alone leaves 2 mV of the step to settle after read 8's release.
VCM  cmc 0 PULSE(0 1 300n 100p 100p 16n 1)
SCM  aref srf cmc 0 stiff
.model stiff sw vt=0.5 vh=0.1 ron=100 roff=1e12
* equaliser, 3 kOhm switch
VEQ  eqc 0 PULSE(1 0 4n 100p 100p 15.9n 40n)
SEQ  sin srf eqc 0 equaliser
.model equaliser sw vt=0.5 vh=0.1 ron=3k roff=1e12
* signal current into sain
* The signal is held after SAEN, where the channel's node would run on to a rail.
ISIG 0 sin PWL(0 0
+ 4n 0 4.1n {20m*kdv} 10.9n {20m*kdv} 11n 0
+ 44n 0 44.1n {-20m*kdv} 50.9n {-20m*kdv} 51n 0
+ 84n 0 84.1n {200m*kdv} 90.9n {200m*kdv} 91n 0
+ 124n 0 124.1n {-200m*kdv} 130.9n {-200m*kdv} 131n 0
+ 164n 0 164.1n {1*kdv} 170.9n {1*kdv} 171n 0
+ 204n 0 204.1n {-20m*kdv} 210.9n {-20m*kdv} 211n 0
+ 244n 0 244.1n {-1*kdv} 250.9n {-1*kdv} 251n 0
+ 284n 0 284.1n {20m*kdv} 290.9n {20m*kdv} 291n 0
+ 324n 0 324.1n {-20m*kdv} 330.9n {-20m*kdv} 331n 0
+ 364n 0 364.1n {20m*kdv} 370.9n {20m*kdv} 371n 0
+ 404n 0 404.1n {-200m*kdv} 410.9n {-200m*kdv} 411n 0
+ 444n 0 444.1n {200m*kdv} 450.9n {200m*kdv} 451n 0
+ 484n 0 484.1n {-1*kdv} 490.9n {-1*kdv} 491n 0
+ 524n 0 524.1n {20m*kdv} 530.9n {20m*kdv} 531n 0
+ 564n 0 564.1n {(vdd-cmhi)*kdv} 570.9n {(vdd-cmhi)*kdv} 571n 0
+ 604n 0 604.1n {-20m*kdv} 610.9n {-20m*kdv} 611n 0
+ 644n 0 644.1n {-20m*kdv} 650.9n {-20m*kdv} 651n 0)
* ac drive of the pin
VPRB sin sinp DC 0 AC 1

* saen driver
VEN  en 0 PULSE(0 {vddl} 10.95n 100p 100p 8.9n 40n)
XEN  saen en vlb 0 sg13g2_buf_2

XDUT vh vl 0 ib sinp srf saen dout kv_sa

* dout load
XFF  q qn 0 dout vlb vlb 0 sg13g2_dfrbp_1
CDO  dout 0 20f

.control
* preamp gain and capacitance
op
let vcm = (v(xdut.op) + v(xdut.on)) / 2
let vod = v(xdut.op) - v(xdut.on)
set s_vcm = $&vcm
set s_vod = $&vod
ac dec 1 10k 10Meg
let g = mag(v(xdut.op) - v(xdut.on)) / mag(v(sinp) - v(srf))
let c = imag(i(vprb) / v(sinp)) / (2 * pi * frequency)
let glo = g[0]
let clo = c[3]
set s_glo = $&glo
set s_clo = $&clo
alter vofs dc = 1.0
op
ac dec 1 10k 10Meg
let g = mag(v(xdut.op) - v(xdut.on)) / mag(v(sinp) - v(srf))
let c = imag(i(vprb) / v(sinp)) / (2 * pi * frequency)
let ghi = g[0]
let chi = c[3]
set s_ghi = $&ghi
set s_chi = $&chi
alter vofs dc = 0

* transient reads
tran 5p 680n 0 100p
* supply current over reads 1-16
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
* decisions, 5 ps grid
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
  * saen of read k
  let tf = k * 40n + 5n
  let tse = 1 - vecmax((tt gt tf) * en * (1 - tt))
  let tend = tse + 40n
  if k = 16
    let tend = 680n
  end
  let e = expd[k]
  * latch decision after saen
  let at2 = (tt ge tse + 2n) * (tt lt tse + 2n + 5p)
  let xak = vecmax(at2 * xa)
  let xbk = vecmax(at2 * xb)
  let right = (e * (xak lt vth) * (xbk gt vth)) + ((1 - e) * (xbk lt vth) * (xak gt vth))
  if right = 0
    let nerr = nerr + 1
    echo "read $&k: the latch has not decided for $&e 2 ns after SAEN"
  end
  * dout as the read starts
  let pre = vecmax(dq * (tt ge tse) * (tt lt tse + 5p))
  * wrong-side points of dout
  let win = (tt ge tse) * (tt lt tend)
  let wrong = win * (dq ne e)
  if pre = e
    * dout already right, no crossing
    if vecmax(wrong) > 0
      let nerr = nerr + 1
      echo "read $&k: DOUT moved (a wrong decision or a glitch)"
    end
  else
    * dout changes once, then holds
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
* preamp offset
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
