noise: input-referred noise current of the sense path in its sense window (an estimate from .noise)
* the sense path after EQ opens, the cell at the trip point; the estimate: doc/datasheet.rst, Noise
*   itrip_ua          cell current at SAIN = SAREF
*   in_density_pa     input-referred density S_i at 10 MHz, pA/sqrt(Hz)
*   split_mhz         f_n, where S_i has doubled from 1 MHz
*   noise_window_na   S_i below f_n integrated over the window
*   noise_preamp_na   the preamplifier's output noise above f_n, referred back
*   noise_rms_na      the two together
*   snr_weak_db       0.4 uA (an erased cell at 6 uA, less 5 uA and 0.6 uA of offset) over noise_rms_na

.param vddl=1.2

vh vddh 0 {vdd}
vl vddl 0 {vddl}

* bias: the real cell; the timer's output into its NMOS diode
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xltim ibtim ibtim 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp, reference branch (equaliser off), DAC at mid-scale, HALF off
xcl vddh 0 ibcl vref06 vclamp vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref vddh kv_ref
xdac vddh 0 ibdac sain saref vddh 0 0 0 0 0 vddh vddh vddh vddh 0 vddh kv_dac
* sense amplifier: SAEN low (latch in reset, off the noise path); DOUT loaded by 22 fF, a flip-flop D and 20 fF of wire
xsa vddh vddl 0 ibsa sain saref 0 dout kv_sa
cdout dout 0 22f
cwsi sain 0 4.4f
cwsr saref 0 3.8f
cwss sain saref 3.8f

* column 0 on DL, 31 lines on DLH, the reference column on DLREF
xsw bl dl dlh vddh 0 0 0 0 kv_colsw
cbl bl 0 512f
icell bl 0 dc 5u ac 1
xswx blx dl dlh 0 vddh 0 0 0 kv_colsw m=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*10n)}
xswr blref dlref dlh vddh 0 0 0 0 kv_colsw
cblr blref 0 512f
iref blref 0 dc 5u

.control
set num_threads=1
* the trip point: a DC sweep of the cell current (more pulls SAIN down)
dc icell 3u 7u 2n
let vd = v(sain) - v(saref)
meas dc itr when vd=0 > /dev/null
let itrip = itr*1e6
echo "itrip_ua = $&itrip"
alter icell dc = itr
noise v(xsa.op, xsa.on) icell dec 40 1e3 1e10
* the spectra are the plot before the integrated noise
setplot previous
let f = frequency
let n = length(f)
* window T = t_sa - t_eq: 5 ns, the shortest over the corners (tb_timer: 5.2 ns at ff_hot, 6.0 at tt)
let x = pi*f*5e-9
* the window's gain, cell current to preamp output at SAEN: 2 pi f T |H(f)|
* where the sense node integrates (1 MHz, point 120 of 40 a decade from 1 kHz);
* where its pole lies above 1 MHz this reads low, and the estimate high
let h = onoise_spectrum/inoise_spectrum
let g = 2*pi*f[120]*5e-9*h[120]
* f_n: where S_i has risen to twice its 1 MHz value (the preamplifier's own
* noise, referred back through the falling gain, takes over)
let up = inoise_spectrum gt 2*inoise_spectrum[120]
let k = 120
while k < n
  if up[k] > 0
    break
  end
  let k = k + 1
end
let fn = f[k]
* below f_n: input noise integrated over the window
let w1 = (sin(x)/x)^2 * (f lt fn)
let a1 = integ(inoise_spectrum^2 * w1)
* above f_n: the preamplifier's output noise as the latch samples it
let w2 = f ge fn
let a2 = integ(onoise_spectrum^2 * w2)
let win = sqrt(a1[n-1])*1e9
let post = sqrt(a2[n-1])/g*1e9
let irms = sqrt(a1[n-1] + a2[n-1]/g^2)*1e9
let fnm = fn/1e6
let sdp = inoise_spectrum[160]*1e12
let snr = 20*log10(0.4e-6/(irms*1e-9))
echo "in_density_pa = $&sdp"
echo "split_mhz = $&fnm"
echo "noise_window_na = $&win"
echo "noise_preamp_na = $&post"
echo "noise_rms_na = $&irms"
echo "snr_weak_db = $&snr"
.endc
.end
