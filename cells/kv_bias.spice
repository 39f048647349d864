* kv_bias: bias and 0.60 V reference of the Kavrel read channel (VDDH domain)
*
* Core: a self-biased sub-1 V bandgap (current-mode, resistor-ratio) built as a
* MOS beta multiplier whose degeneration is bipolar.  The NMOS pair N1/N2 forces
* V(A) = V(B); the PMOS mirror forces equal branch currents I.  Then
*   I = VBE1/R3 + VT*ln(8)/R1          (CTAT + PTAT, flat over temperature)
*   VREF06 = I*R4 = (R4/R3)*VBE1 + (R4/R1)*VT*ln(8) = 0.60 V
* All of it is ratios of one resistor type (rppd) and one bipolar (npn13G2),
* so the rppd corners move the currents (+-10 %) but not VREF06.
* The bipolars are diode-connected npn13G2 units (Nx=1; collector and base on
* the node, emitter and substrate on VSS), self-heating off.  The kit's pnpMPA
* is not used: its base-resistance model stalls the simulator in long runs
* (doc/notes/kv_bias_pnp_model.md).  VBE1 is 0.62 V at 27 C and falls
* 1.46 mV/K, so R3/R1 is 7.6.
* Q1 is four units and Q2 32 (ratio 8), each a separate instance: the kit
* draws one 10 % IS mismatch per instance whatever its size or m, and the
* dVBE error reaches VREF06 times R4/R1: one Q1 unit against an m=8 group
* gives sigma 15 mV on VREF06 from the bipolars alone, 4 units against 32
* give 6 mV.  In layout a 6 x 6 common-centroid array, Q1 at its centre.
* IBTIM is a copy of the current that sets VREF06 across R4, i.e. VREF06/R4:
* the timer's t = C*Vth/I then scales as R4*C (rppd here, MIM there).
*
* Mirrors are self-cascoded (top device long and narrow, cascode short and
* wide, both gates on PG): output current moves < 0.1 % as a pin goes
* 0.5 -> 1.3 V, and the two core branches see equal top-device VDS.
* The NMOS forcing pair is self-cascoded the same way, so N1 and N2 have equal
* VDS whatever VDDH does (their drains differ by ~0.8 V otherwise).
*
* Start-up: Nsu pulls PG down and injects into A while VA is below SG - VGS,
* SG being an npn VBE plus one wide-NMOS VGS at 0.46 uA.  It fades as VA nears
* VBE1, where the bipolars give the loop its gain above one (below that the
* loop sees only R3a against R3b, a gain of one).  At the operating point it
* leaks 1.4-8.2 nA into A (3.5 nA at tt, 27 C, inside the sizing).  Settles
* in 2.2-4.4 us after a 1 us ramp from 0 V (tb_bias, five corners).  Static
* cost of the start-up: Pw's 0.4-0.56 uA.
*
* Currents (tt, 27 C): core 2 x 2.02 uA, R4 branch 2.02 uA, outputs 7.07 uA,
* start-up 0.46 uA: about 13.6 uA from VDDH.
* Matching: VREF06 = (VA-VB offset + dVBE error) x R4/R1 (4.3) + P4/P2 ratio
* x 0.6 V, hence N1/N2 at 64 um2, 16 um2 mirror units and 36 bipolar units
* (tb_bias at tt over 30 samples: sigma 10 mV on VREF06, above the plan's
* +-20 mV at 3 sigma; the bipolars' share by the estimate above is 6 mV;
* doc/notes/kv_bias.md).
* Port order fixed by the channel: VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM
.subckt kv_bias VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM

* ---- PMOS mirror, unit = 1 uA: top W/L=2u/8u (VSG ~1.3 V, long for matching),
* ---- cascode 4u/1u (VSG ~0.3 V lower, keeps the top device saturated)
* core branch A (feeds N1, the diode side): 2 units
XP1  VDDH PG x1 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ 2 uA, long L for mirror accuracy
XP1c x1 PG GN VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2     $ self-cascode, W/L 16x the top
* core branch B: the diode-connected side of the mirror
XP2  VDDH PG x2 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ matches XP1
XP2c x2 PG PG VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2      $ matches XP1c; composite diode

* ---- NMOS forcing pair: N1/N2 long (8u/8u) for VGS matching, cascodes 16u/1u
XN1c GN GN d1 VSS sg13_hv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ W/L 16x N1's: VGS lower, N1 stays saturated
XN1  d1 GN A VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u          $ 64 um2: its VGS offset to XN2 reaches VREF06 x4.3 (R4/R1)
XN2c PG GN d2 VSS sg13_hv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ absorbs the PG-GN drain difference
XN2  d2 GN B VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u          $ matches XN1: VB = VA

* ---- bipolar/resistor network (one unit = npn13G2 Nx=1, 0.07u x 0.9u emitter)
* selft=0 on each: a unit dissipates 0.13 uW or less, which its 11 kK/W (rth
* at Nx=1) turns into 1.5 mK; the thermal node stalls the solver at zero
* current and at -40 C.
XQ1a A A VSS VSS npn13G2 Nx=1 selft=0                            $ Q1: 4 units, 0.21 uA each: VBE1 0.62 V at 27 C
XQ1b A A VSS VSS npn13G2 Nx=1 selft=0                            $ Q1 unit (separate instance, own mismatch draw)
XQ1c A A VSS VSS npn13G2 Nx=1 selft=0                            $ Q1 unit
XQ1d A A VSS VSS npn13G2 Nx=1 selft=0                            $ Q1 unit
XR3a A VSS VSS rppd w=0.5u l=1031u m=1 b=0                      $ R3 524k: VBE/R3 1.19 uA, the CTAT share (meander)
XR1  B E2 VSS rppd w=0.5u l=135.1u m=1 b=0                      $ R1 68.7k: VT*ln8/R1 0.81 uA; R3/R1 = 7.6 sets the zero tempco
XR3b B VSS VSS rppd w=0.5u l=1031u m=1 b=0                      $ matches XR3a (separate instance, own mismatch)
XQ2_01 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2: 32 units (8x Q1), 25 nA each: dVBE = VT*ln8 = 55 mV at 27 C
XQ2_02 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_03 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_04 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_05 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_06 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_07 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_08 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_09 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_10 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_11 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_12 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_13 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_14 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_15 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_16 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_17 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_18 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_19 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_20 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_21 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_22 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_23 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_24 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_25 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_26 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_27 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_28 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_29 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_30 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_31 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit
XQ2_32 E2 E2 VSS VSS npn13G2 Nx=1 selft=0                     $ Q2 unit

* ---- VREF06: a third branch current into R4, R4/R3 and R4/R1 set 0.600 V
XP4  VDDH PG x4 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ 2 uA, same unit as the core
XP4c x4 PG VREF06 VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2  $ self-cascode
XR4  VREF06 VSS VSS rppd w=0.5u l=585.5u m=1 b=0                $ R4 297k: 2.02 uA x R4 = 0.600 V; IBTIM = VREF06/R4
XC4  VREF06 VSS cap_cmim w=20u l=20u                             $ 0.6 pF: holds VREF06 against the gates' kickback (tau 180 ns)

* ---- outputs: current flows out of each pin into the next block's NMOS diode
XP5  VDDH PG x5 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ IBTIM 2 uA = VREF06/R4
XP5c x5 PG IBTIM VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2   $ self-cascode
XP6  VDDH PG x6 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ IBCL 2 uA (clamp)
XP6c x6 PG IBCL VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2    $ self-cascode
XP7  VDDH PG x7 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1    $ IBDAC 1 uA (trim DAC): one unit
XP7c x7 PG IBDAC VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1   $ self-cascode
XP8  VDDH PG x8 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ IBSA 2 uA (sense amplifier)
XP8c x8 PG IBSA VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2    $ self-cascode

* ---- start-up (see header)
XPw  SG VSS VDDH VDDH sg13_hv_pmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ weak always-on pull-up, ~0.45 uA
XNd  SG SG S1 VSS sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ wide diode: SG = VBE(Qs) + VGS(Nd)
XQs  S1 S1 VSS VSS npn13G2 Nx=1 selft=0 m=16                     $ 16 units at 0.46 uA (1/7 of Q1's density): SG tracks VBE1, 52 mV below
XNsu PG SG A VSS sg13_hv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 1/50 of Nd's W/L: ~0.5 uA at VA=0, 1.4-8.2 nA at the op point

* ---- wire estimates
CwPG PG VSS 5f                                                   $ wire estimate: PG runs past seven mirror pairs
CwGN GN VSS 2f                                                   $ wire estimate
CwVR VREF06 VSS 3f                                               $ wire estimate: to the pin
CwA  A    VSS 3f                                              $ wire estimate: Q1's four units, R3a, N1 and the start-up injector
CwB  B    VSS 2f                                              $ wire estimate: R1, R3b and N2
CwE2 E2   VSS 3f                                              $ wire estimate: R1 to Q2's 32 units around the array
.ends kv_bias
