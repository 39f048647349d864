noise: input-referred noise current of the sense path in its sense window (an estimate from .noise)

.param vddl=1.2

* supply sources
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}

* bias and timer diode
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xtimer_diode ibtim ibtim 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* sense core, equaliser off, margin at the read level
xclamp vddh 0 ibcl vref06 vclamp vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref vddh kv_ref
xdac vddh 0 ibdac sain saref vddh 0 0 0 0 0 vddh vddh vddh vddh 0 vddh vddh 0 0 vddh kv_dac
* sense amplifier, latch in reset
xsa vddh vddl 0 ibsa sain saref 0 dout kv_sa
cload_dout dout 0 22f  $ a flip-flop D and 20 fF of wire

* wire estimates, as in kavrel_core
cwire_sain sain 0 4.4f
cwire_saref saref 0 3.8f
cwire_sain_saref sain saref 3.8f

* bit-line columns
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
* trip point
dc icell 3u 7u 2n
let vd = v(sain) - v(saref)
meas dc itr when vd=0 > /dev/null
let itrip = itr*1e6
echo "itrip_ua = $&itrip"
alter icell dc = itr
noise v(xsa.op, xsa.on) icell dec 40 1e3 1e10
* ngspice leaves the spectra in the plot before the integrated noise.
setplot previous
let f = frequency
let n = length(f)
* 5 ns sense window
let x = pi*f*5e-9
* window gain at 1 MHz
* The gain is taken where the sense node integrates (point 120). Where its pole lies above 1 MHz it reads low and the estimate high.
let h = onoise_spectrum/inoise_spectrum
let g = 2*pi*f[120]*5e-9*h[120]
* f_n, where S_i doubles
let up = inoise_spectrum gt 2*inoise_spectrum[120]
let k = 120
while k < n
  if up[k] > 0
    break
  end
  let k = k + 1
end
let fn = f[k]
* input noise below f_n
let w1 = (sin(x)/x)^2 * (f lt fn)
let a1 = integ(inoise_spectrum^2 * w1)
* preamp output noise above f_n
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
