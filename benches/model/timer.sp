model bench, timer: CLK through the logic to kv_timer's STB, EQ to the equaliser, SAEN to the sense amplifier

.include @HEADER@
.include @NETLIST@
.include @KIT@

* supply sources
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vbench_vddl bench_vddl 0 {vddl}

* long clock high
vclock clock_source 0 pwl(0 0 3n 0 3.1n {vddl} 33n {vddl} 33.1n 0)
rclock clock_source clock_buffer_in 100
xclock_buffer clk clock_buffer_in bench_vddl 0 sg13g2_buf_2
cload_clk clk 0 3f
* reset, trim loaded
vreset rst_n 0 pwl(0 0 1n 0 1.1n {vddl})
vhigh hi 0 {vddl}
vlow lo 0 0

* logic, bridged as in kavrel_core
aadc [clk rst_n hi lo lo lo lo lo hi hi lo lo lo lo lo]
+ [dclk drst drd da4 da3 da2 da1 da0 dld dti4 dti3 dti2 dti1 dti0 ddout] kv_adc
.model kv_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
actrl [dclk drst drd da4 da3 da2 da1 da0 dld dti4 dti3 dti2 dti1 dti0 ddout]
+ [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22
+ dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12
+ dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dselcal dselrefn dwlrenn dwlcen dwlen dstb dhalfn dtrs4 dtr3 dtr2 dtr1 dtr0 dready dtsat] kv_ctrl_sim
.model kv_ctrl_sim d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=200p
adac [dstb] [stbd] kv_dac_br
.model kv_dac_br dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
xbst stb stbd vddl 0 sg13g2_buf_2

* bias and timer
xbias vddh 0 vref06 ibcl ibdac ibsa ibtim kv_bias
xlcl ibcl ibcl 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlda ibdac ibdac 0 0 sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwire_vref06 vref06 0 10f
cwire_ibtim ibtim 0 10f
cwire_ibsa ibsa 0 10f
xtim vddl 0 ibtim vref06 stb eqt saen kv_timer
cwire_eq eqt 0 2.4f

* eq load
xleq eqt eqh eqhb vddl vddh 0 kv_ls
vsn sn 0 {vdd-1.5}
xref vddh 0 sn sn eqhb kv_ref
cwire_eqhb eqhb 0 1.5f

* saen load
vsr snr 0 {vdd-1.45}
xsa vddh vddl 0 ibsa sn snr saen dout kv_sa
cload_dout dout 0 20f
cwire_saen saen 0 2.0f

.control
tran 20p 36n 0 50p
set wr_vecnames
set wr_singlescale
wrdata timer.dat v(clk) v(stb) v(eqt) v(eqh) v(saen)
.endc
.end
