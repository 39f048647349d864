* kv_timer: read-strobe timer, EQ and SAEN from two MIM ramps charged by IBTIM
* A ramp holds its charge after its phase, so a and b stay set without latches until STB falls.
.subckt kv_timer VDDL VSS IBTIM VREF06 STB EQ SAEN

XIstb stbn STB VDDL VSS sg13g2_inv_1  $ drives the two ramp resets

* ibtim steering
XS1 ramp_eq g1 IBTIM IBTIM sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow: VSG ~1.1 V at 2 uA keeps the pin above the 0.6 V ramps
XS2 ramp_sa g2 IBTIM IBTIM sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as XS1: the same pin voltage in each phase
XSd dump gd IBTIM IBTIM sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ dump path: the pin never floats

* tail bias
* The tails copy IBTIM as it is dumped and hold its gate voltage while a ramp charges, so their current follows R4, not the NMOS corner.
XMt  dump tail_gate VSS VSS sg13_lv_nmos w=0.4u l=1u ad=0.14p as=0.14p pd=1.48u ps=1.48u  $ dump diode: the tails are 2 units of it
XMh  dump dumping tail_gate VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ sample switch, minimum size for little charge injection
XIgd dumping gd VDDL VSS sg13g2_inv_1  $ opens the sample switch one gate after the dump stops
XCh  tail_gate VSS cap_cmim w=5u l=5u  $ 37.5 fF hold: the tail drains' coupling still moves tail_gate 9-14 mV

* timing ramps
XC1  ramp_eq VSS cap_cmim w=2.4u l=2.4u  $ 8.6 fF, ~5 fF more of devices and wire: t_eq ~5.5 ns at tt
XC2  ramp_sa VSS cap_cmim w=2.8u l=2.8u  $ 11.8 fF, ~5 fF more of devices and wire: t_sa 10.0-13.6 ns over every crossing
XMr1 ramp_eq stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ reset: 10 fF to 0 V in ~0.2 ns; small drain cap on the ramp
XMr2 ramp_sa stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* comparator a, ramp_eq against vref06
XMa1 oa ramp_eq ca VSS sg13_lv_nmos w=1.2u l=0.2u ad=0.41p as=0.41p pd=3.08u ps=3.08u  $ 4x XMa2: trips 55-100 mV below VREF06, more when hot and at ss, against R4's tempco and the slower comparators
XMa2 da VREF06 ca VSS sg13_lv_nmos w=0.3u l=0.2u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ VREF06 side: short L for small nodes
XMa3 da da VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ mirror load, L=0.3u for output resistance
XMa4 oa da VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches XMa3
XMa5 ca STB ta VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ tail switch: on while STB is high
XMa6 ta tail_gate VSS VSS sg13_lv_nmos w=0.8u l=1u ad=0.27p as=0.27p pd=2.28u ps=2.28u  $ tail, two diode units: 2.7-4.0 uA at the crossing (ss to ff); near triode, so below 2 x IBTIM
XMa7 oa STB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ idle: output high (= ramp below its trip point)
XMa8 ca STB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ idle: common source to VDDL, pair off with no current
XMa9 da STB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ idle: mirror node to VDDL
XIan a oa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ small inverter: ~1 fF on the comparator output
XIap a oa VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ PMOS 5/3 of NMOS: threshold near VDDL/2

* comparator b, ramp_sa against vref06
XMb1 ob ramp_sa cb VSS sg13_lv_nmos w=1.2u l=0.2u ad=0.41p as=0.41p pd=3.08u ps=3.08u
XMb2 db VREF06 cb VSS sg13_lv_nmos w=0.3u l=0.2u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMb3 db db VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMb4 ob db VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMb5 cb a tb VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ tail switch: on from phase 2, saves ~4 ns of tail current a read
XMb6 tb tail_gate VSS VSS sg13_lv_nmos w=0.8u l=1u ad=0.27p as=0.27p pd=2.28u ps=2.28u
XMb7 ob a VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMb8 cb a VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMb9 db a VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XIbn b ob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XIbp b ob VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* control logic
XGeq EQ STB a VDDL VSS sg13g2_nand2_1  $ EQ = !(STB & a): high while idle, falls at a, rises with STB
XG1  g1 a STB VDDL VSS sg13g2_nand2b_1  $ g1 = !(STB & !a): S1 on in phase 1
XG2  g2 b STB a VDDL VSS sg13g2_nand3b_1  $ g2 = !(STB & a & !b): S2 on in phase 2
XGd  gd b STB VDDL VSS sg13g2_nor2b_1  $ gd = STB & !b: dump off in phases 1 and 2
XGsa SAEN STB b VDDL VSS sg13g2_and2_1  $ SAEN = STB & b: 20 fF latch clock

* wire estimates
Cwire_ibtim  IBTIM VSS 2f
Cwire_ramp_eq ramp_eq VSS 1f
Cwire_ramp_sa ramp_sa VSS 1f
Cwire_vref06 VREF06 VSS 2f
Cwire_stb STB VSS 3f
Cwire_a  a    VSS 1f
Cwire_b  b    VSS 1f
Cwire_oa oa   VSS 0.5f
Cwire_ob ob   VSS 0.5f
Cwire_ca ca   VSS 0.5f
Cwire_cb cb   VSS 0.5f
Cwire_da da   VSS 0.5f
Cwire_db db   VSS 0.5f
Cwire_g1 g1   VSS 0.5f
Cwire_g2 g2   VSS 0.5f
Cwire_gd gd   VSS 0.5f
Cwire_stbn stbn VSS 1f
Cwire_tail tail_gate VSS 1f
Cwire_dump dump VSS 0.5f
.ends kv_timer
