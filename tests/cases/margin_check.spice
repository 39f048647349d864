* margin_check: behavioural stand-ins for benches/blocks/tb_margin.sp, with known currents
* The unit is I(IB)/8. Group A sinks 10 units times ka and group B 10 units times kb, so
*   margin_pv_ua = 2 I_B, margin_ev_ua = 2 I_A, margin_imbalance_ua = I_A - I_B.
* crossed=1 steers each margin group to the other sense node.
* tests/test_margin.py sets ka, kb, crossed and ibias and checks the answers.

.param ka=1
.param kb=1
.param crossed=0
.param ibias=1u

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1 ad=0 as=0 pd=0 ps=0
rload d s 100k
.ends

.subckt kv_bias VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM
ivref VSS VREF06 0.6u
rvref VREF06 VSS 1meg
icl VDDH IBCL 2u
idac VDDH IBDAC {ibias}
isa VDDH IBSA 2u
itim VDDH IBTIM 1u
.ends

.subckt kv_dac VDDH VSS IB SAIN SAREF T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B HF HFB MA MAB MB MBB
rdiode IB VSS 600k
bunit unit VSS v = v(IB)/600k/8*1e6
runit unit VSS 1meg
bcode code VSS v = 16*(v(T4) > 1.5) + 8*(v(T3) > 1.5) + 4*(v(T2) > 1.5) + 2*(v(T1) > 1.5) + (v(T0) > 1.5)
rcode code VSS 1meg
btrim_in SAIN VSS i = v(code)*v(unit)*1e-6
btrim_ref SAREF VSS i = (31 - v(code))*v(unit)*1e-6
bhalf SAREF VSS i = (v(HF) > 1.5)*v(unit)*1e-6
ba_in SAIN VSS i = ({crossed} ? v(MAB) > 1.5 : v(MA) > 1.5)*10*{ka}*v(unit)*1e-6
ba_ref SAREF VSS i = ({crossed} ? v(MA) > 1.5 : v(MAB) > 1.5)*10*{ka}*v(unit)*1e-6
bb_in SAIN VSS i = ({crossed} ? v(MBB) > 1.5 : v(MB) > 1.5)*10*{kb}*v(unit)*1e-6
bb_ref SAREF VSS i = ({crossed} ? v(MB) > 1.5 : v(MBB) > 1.5)*10*{kb}*v(unit)*1e-6
.ends
