* kv_timer: read-strobe timer of the Kavrel read channel (VDDL domain)
*
* STB rising starts a read.  IBTIM (2 uA = VREF06/R4 from kv_bias) is steered
* by three hv PMOS common-gate switches whose sources all sit on the IBTIM pin:
*   idle  (STB low)          : Sd on, IBTIM dumped to VSS; ramps R1, R2 held at 0
*   phase 1 (STB high, !a)   : S1 on, IBTIM charges C1 (ramp R1)
*   phase 2 (a, !b)          : S2 on, IBTIM charges C2 (ramp R2); R1 holds > VREF06
*   phase 3 (b)              : Sd on again; R2 holds > VREF06
* Comparator A (R1 vs VREF06) gives a: EQ falls.  Comparator B (R2 vs VREF06)
* gives b: SAEN rises.  So
*   t_eq ~ C1*VREF06/IBTIM + delays            (~5 ns)
*   t_sa ~ (C1 + C2)*VREF06/IBTIM + delays     (~11 ns)
* and with IBTIM = VREF06/R4, t ~ R4*(C1+C2): rppd in kv_bias times the MIM here.
* The common-gate switches hold the pin at one VSG (~1.1 V, gate at 0 V), so the
* pin's own wire and the bias cell's drain capacitance are not charged with the
* ramps; a ramp node carries only its MIM, one switch drain, one reset drain
* and one comparator gate.  A ramp holds its charge after its phase, so a and b
* stay set without latches until STB falls.
* STB falling: EQ (NAND) rises and SAEN (AND) falls within one cell delay
* (50-190 ps); the
* ramps reset through Mr1/Mr2 in < 1 ns of the >= 18 ns low time.
*
* Comparators: NMOS pair at 0.6 V common mode, PMOS mirror load; output low =
* ramp above VREF06.  Tail biased from VREF06 (about 3-6 uA over the corners)
* and gated: A by STB, B by a (B only runs in phases 2 and 3).  While a
* comparator is off, its common-source and mirror nodes are pulled to VDDL,
* so each read starts from the same state (first read after idle = later reads).
* VDDL current: tails while enabled plus logic switching, 7.5 uA at 25 MHz (tt);
* 4.7 uA (ss_cold) to 10.7 uA (ff_hot), the VREF06-biased tails moving with Vth.
* Corners (tb_timer): t_eq 4.7-6.6 ns, t_sa 9.9-13.8 ns (9.8 ns at ff, 85 C,
* 3.0 V); t_sa follows R4*C over a 1.4:1 spread, inside the 9.5-14 ns window
* (doc/notes/kv_timer.md).
* Port order fixed by the channel: VDDL VSS IBTIM VREF06 STB EQ SAEN
.subckt kv_timer VDDL VSS IBTIM VREF06 STB EQ SAEN

XIstb stbn STB VDDL VSS sg13g2_inv_1                          $ drives the two ramp resets

* ---- steering: hv PMOS common gate, source and n-well on the IBTIM pin
XS1 R1 g1 IBTIM IBTIM sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ narrow: VSG ~1.1 V at 2 uA keeps the pin above the 0.6 V ramps
XS2 R2 g2 IBTIM IBTIM sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ same as XS1: same pin voltage in each phase
XSd VSS gd IBTIM IBTIM sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ dump path: the pin never floats

* ---- ramps
XC1  R1 VSS cap_cmim w=2.58u l=2.58u                          $ 10.0 fF (+ ~3 fF devices and wire): t_eq ~5.2 ns
XC2  R2 VSS cap_cmim w=2.8u l=2.8u                            $ 11.8 fF (+ ~3 fF devices and wire): t_sa 13.8 ns at ss_cold, 9.9 ns at ff_hot
XMr1 R1 stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   $ reset: 10 fF to 0 V in ~0.2 ns; small drain cap on the ramp
XMr2 R2 stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   $ reset for R2

* ---- comparator A: R1 against VREF06
XMa1 oa R1 ca VSS sg13_lv_nmos w=0.6u l=0.2u ad=0.2p as=0.2p pd=1.88u ps=1.88u       $ input pair: short L for a small output node, W for gm at ~2 uA
XMa2 da VREF06 ca VSS sg13_lv_nmos w=0.6u l=0.2u ad=0.2p as=0.2p pd=1.88u ps=1.88u   $ matches XMa1
XMa3 da da VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ mirror load, L=0.3u for output resistance
XMa4 oa da VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches XMa3
XMa5 ca STB ta VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ tail switch: on while STB is high
XMa6 ta VREF06 VSS VSS sg13_lv_nmos w=0.4u l=1u ad=0.14p as=0.14p pd=1.48u ps=1.48u  $ tail, VGS = VREF06: ~4.5 uA at tt
XMa7 oa STB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ idle: output high (= ramp below VREF06)
XMa8 ca STB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ idle: common source to VDDL (pair off, no current)
XMa9 da STB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ idle: mirror node to VDDL
XIan a oa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u      $ small inverter: ~1 fF on the comparator output
XIap a oa VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ PMOS 5/3 of NMOS: threshold near VDDL/2

* ---- comparator B: R2 against VREF06, enabled by a
XMb1 ob R2 cb VSS sg13_lv_nmos w=0.6u l=0.2u ad=0.2p as=0.2p pd=1.88u ps=1.88u       $ as XMa1
XMb2 db VREF06 cb VSS sg13_lv_nmos w=0.6u l=0.2u ad=0.2p as=0.2p pd=1.88u ps=1.88u   $ as XMa2
XMb3 db db VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as XMa3
XMb4 ob db VDDL VDDL sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as XMa4
XMb5 cb a tb VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ tail switch: on from phase 2, saves ~4 ns of tail current a read
XMb6 tb VREF06 VSS VSS sg13_lv_nmos w=0.4u l=1u ad=0.14p as=0.14p pd=1.48u ps=1.48u  $ as XMa6
XMb7 ob a VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u    $ as XMa7
XMb8 cb a VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u    $ as XMa8
XMb9 db a VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u    $ as XMa9
XIbn b ob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u      $ as XIan
XIbp b ob VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as XIap

* ---- control logic (kit cells).  Switch gates are low = on.
XGeq EQ STB a VDDL VSS sg13g2_nand2_1                         $ EQ = !(STB & a): high while idle, falls at a, rises with STB
XG1  g1 a STB VDDL VSS sg13g2_nand2b_1                        $ g1 = !(STB & !a): S1 on in phase 1
XG2  g2 b STB a VDDL VSS sg13g2_nand3b_1                      $ g2 = !(STB & a & !b): S2 on in phase 2
XGd  gd b STB VDDL VSS sg13g2_nor2b_1                         $ gd = STB & !b: dump off in phases 1 and 2
XGsa SAEN STB b VDDL VSS sg13g2_and2_1                        $ SAEN = STB & b: 20 fF latch clock

* ---- wire estimates
CwP  IBTIM VSS 2f                                             $ wire estimate: pin to the three switches
CwR1 R1 VSS 1f                                                $ wire estimate: local ramp net
CwR2 R2 VSS 1f                                                $ wire estimate: local ramp net
CwVR VREF06 VSS 2f                                            $ wire estimate: to both comparators
CwST STB VSS 3f                                               $ wire estimate: STB fans out to ten gate inputs
CwA  a    VSS 1f                                             $ wire estimate: comparator A's inverter to four gate inputs
CwB  b    VSS 1f                                             $ wire estimate: comparator B's inverter to three gate inputs
CwOA oa   VSS 0.5f                                           $ wire estimate: local
CwOB ob   VSS 0.5f                                           $ wire estimate: local
CwCA ca   VSS 0.5f                                           $ wire estimate: local
CwCB cb   VSS 0.5f                                           $ wire estimate: local
CwDA da   VSS 0.5f                                           $ wire estimate: local
CwDB db   VSS 0.5f                                           $ wire estimate: local
CwG1 g1   VSS 0.5f                                           $ wire estimate: gate line to a switch
CwG2 g2   VSS 0.5f                                           $ wire estimate: gate line to a switch
CwGD gd   VSS 0.5f                                           $ wire estimate: gate line to a switch
CwSN stbn VSS 1f                                             $ wire estimate: to both ramp resets
.ends kv_timer
