model bench, trim DAC: its step and its HALF unit at the sense nodes' idle level

.include @HEADER@
.include @NETLIST@
.include @KIT@

* supply and bias
vdh vddh 0 {vdd}

xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xlcl ibcl ibcl 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlsa ibsa ibsa 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlt ibtim ibtim 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwire_ibdac ibdac 0 10f

* sense nodes at idle
vsain sain 0 @VCM@
vsref saref 0 @VCM@

* code lines
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vt4b t4b 0 {vdd}
vt3b t3b 0 {vdd}
vt2b t2b 0 {vdd}
vt1b t1b 0 {vdd}
vt0b t0b 0 {vdd}
vhf hf 0 0
vhfb hfb 0 {vdd}

* margin at the read level
vma ma 0 {vdd}
vmab mab 0 0
vmb mb 0 0
vmbb mbb 0 {vdd}

xdac vddh 0 ibdac sain saref t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b hf hfb ma mab mb mbb kv_dac

.control
let vh = @VDD@
* code 0
op
let d = (-i(vsain) + i(vsref)) * 1e6
echo "d_c0_ua = $&d"
* code 31
alter vt4 dc = $&vh
alter vt3 dc = $&vh
alter vt2 dc = $&vh
alter vt1 dc = $&vh
alter vt0 dc = $&vh
alter vt4b dc = 0
alter vt3b dc = 0
alter vt2b dc = 0
alter vt1b dc = 0
alter vt0b dc = 0
op
let d = (-i(vsain) + i(vsref)) * 1e6
echo "d_c31_ua = $&d"
* code 16
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vt3b dc = $&vh
alter vt2b dc = $&vh
alter vt1b dc = $&vh
alter vt0b dc = $&vh
op
let d = (-i(vsain) + i(vsref)) * 1e6
echo "d_c16_ua = $&d"
* code 16, half unit on
alter vhf dc = $&vh
alter vhfb dc = 0
op
let d = (-i(vsain) + i(vsref)) * 1e6
echo "d_c16h_ua = $&d"
.endc
.end
