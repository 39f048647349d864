* kv_bias: bias and 0.60 V reference of the Kavrel read channel (VDDH domain)
*
* Core: a current-mode bandgap built as a MOS beta multiplier with bipolar
* degeneration.  The NMOS pair N1/N2 forces V(A) = V(B); the PMOS mirror forces
* equal branch currents I.  Then
*   I = VBE1/R3 + VT*ln(30)/R1         (CTAT + PTAT, flat over temperature)
*   VREF06 = (I/2)*R4 = (R4/2R3)*VBE1 + (R4/2R1)*VT*ln(30) = 0.60 V
* All of it is ratios of one resistor type (rppd) and one bipolar (npn13G2),
* so the rppd corners move the currents but not VREF06.  Bipolars are
* diode-connected npn13G2 (collector and base on the node), self-heating off;
* the kit's pnpMPA stalls long runs (doc/notes/kv_bias_pnp_model.md).
* Emitter ratio N = 30: Q1 eight Nx=1 units, Q2 twenty-four Nx=10 units.
* The kit draws one 10 % IS mismatch per npn instance whatever its Nx or m,
* so N comes from Nx and the instance counts are set by matching alone:
* the dVBE error reaches VREF06 times R4/2R1 = 2.67 (4.3 with N = 8).
* Matching (tb_bias, tt, 30 samples): sigma 4.5 mV; the bipolars 4.0 of it,
* Q1's eight instances 3.5 (doc/notes/kv_bias.md).
* IBTIM is a copy of the R4 current, i.e. VREF06/R4.
* The one loop, PG -> P1 -> GN -> N2 -> PG, is positive feedback with a loop
* gain of 0.40-0.43 over the corners: no unity-gain crossing (stability.sp).
*
* Currents (tt, 27 C): core 2 x 4.0 uA, R4 branch 2.0 uA, outputs 7.0 uA,
* start-up 0.4 uA: 17.4 uA from VDDH.  Start-up from zero: 2.2-3.9 us after
* a 1 us ramp, within the ramp for 100 us (tb_bias, five corners).
* Port order fixed by the channel: VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM
.subckt kv_bias VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM

* ---- PMOS mirror, unit = 1 uA: top 2u/16u (strong inversion, VSG ~1.45 V),
* ---- cascode 4u/1u (W/L 32x the top: the top stays saturated, VDS 0.49 V)
* core branch A (feeds N1, the diode side): 4 units
XP1  VDDH PG x1 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4    $ 4 uA: area and current set the P1/P2 ratio error (1.6 mV) and PG's speed
XP1c x1 PG GN VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4      $ self-cascode
* core branch B: the diode-connected side of the mirror
XP2  VDDH PG x2 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4    $ matches XP1
XP2c x2 PG PG VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4       $ matches XP1c; composite diode

* ---- NMOS forcing pair: N1 the diode, N2 into PG
XN1  GN GN A VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=8       $ 512 um2: its VGS offset reaches VREF06 x3.2 (1.5 mV)
XN2  PG GN B VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=8       $ matches XN1: VB = VA; L = 8u: its VDS, -0.1 to +0.9 V off N1's, moves VREF06 1 mV or less

* ---- bipolar/resistor network; selft=0 on each npn: under 1 uW a device,
* ---- and the thermal node stalls the solver at zero current and at -40 C
XQ1_1 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1: 8 units at 0.20 uA, VBE1 0.62 V at 27 C; 8 draws: 3.5 mV sigma
XQ1_2 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1 unit (separate instance, own mismatch draw)
XQ1_3 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1 unit
XQ1_4 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1 unit
XQ1_5 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1 unit
XQ1_6 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1 unit
XQ1_7 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1 unit
XQ1_8 A A VSS VSS npn13G2 Nx=1 selft=0                           $ Q1 unit
XR3a A VSS VSS rppd w=1u l=1015u m=1 b=0                        $ R3 261k: VBE1/R3 2.39 uA, the CTAT share; 1 um wide for matching
XR1  B E2 VSS rppd w=1u l=217.9u m=1 b=0                        $ R1 56.1k: VT*ln30/R1 1.62 uA; R3/R1 = 4.65 sets the zero tempco
XR3b B VSS VSS rppd w=1u l=1015u m=1 b=0                        $ matches XR3a (separate instance, own mismatch)
XQ2_01 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2: 24 units of Nx=10, N = 240/8 = 30: dVBE 91 mV at 27 C
XQ2_02 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_03 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_04 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_05 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_06 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_07 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_08 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_09 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_10 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_11 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_12 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_13 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_14 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_15 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_16 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_17 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_18 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_19 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_20 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_21 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_22 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_23 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit
XQ2_24 E2 E2 VSS VSS npn13G2 Nx=10 selft=0                      $ Q2 unit

* ---- VREF06: half the core current into R4
XP4  VDDH PG x4 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ 2 uA, the core's unit; P4/P2 ratio error x 0.6 V: 1.0 mV
XP4c x4 PG VREF06 VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2   $ self-cascode
XR4  VREF06 VSS VSS rppd w=1u l=1165u m=1 b=0                   $ R4 299k: 2.00 uA x R4 = 0.600 V; IBTIM = VREF06/R4
XC4  VREF06 VSS cap_cmim w=20u l=20u                             $ 0.6 pF: holds VREF06 against the gates' kickback (tau 180 ns)

* ---- outputs: current flows out of each pin into the next block's NMOS diode
XP5  VDDH PG x5 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ IBTIM 2 uA = VREF06/R4
XP5c x5 PG IBTIM VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2    $ self-cascode
XP6  VDDH PG x6 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ IBCL 2 uA (clamp)
XP6c x6 PG IBCL VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2     $ self-cascode
XP7  VDDH PG x7 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1    $ IBDAC 1 uA (trim DAC): one unit
XP7c x7 PG IBDAC VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1    $ self-cascode
XP8  VDDH PG x8 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ IBSA 2 uA (sense amplifier)
XP8c x8 PG IBSA VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2     $ self-cascode

* ---- start-up: SG = VBE(Qs) + VGS(Nd) and SGK = SG + VSG(Pd) from one weak pull-up
XPw  SGK VSS VDDH VDDH sg13_hv_pmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak always-on pull-up, 0.3-0.6 uA
XPd  SG SG SGK SGK sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u          $ PMOS diode: SGK 0.7-0.9 V above SG
XNd  SG SG S1 VSS sg13_hv_nmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ diode: Nsu's threshold plus the VBE offset below
XQs  S1 S1 VSS VSS npn13G2 Nx=1 selft=0 m=64                     $ 64 units at 6 nA each (1/32 of Q1's density): SG tracks VBE1, 92 mV below
XNsu PG SG A VSS sg13_hv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ injector: pulls PG, feeds A until VA nears VBE1; 0.35-3.0 nA left at the op point
XNk  PG SGK GN VSS sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u         $ kick: PG into GN until GN nears its op value; then 0.2-0.4 V below its threshold, under 60 pA

* ---- wire estimates
CwPG PG VSS 5f                                                   $ wire estimate: PG runs past seven mirror pairs
CwGN GN VSS 2f                                                   $ wire estimate
CwVR VREF06 VSS 3f                                               $ wire estimate: to the pin
CwA  A    VSS 3f                                                 $ wire estimate: Q1's eight units, R3a, N1 and the injector
CwB  B    VSS 2f                                                 $ wire estimate: R1, R3b and N2
CwE2 E2   VSS 3f                                                 $ wire estimate: R1 to Q2's 24 units around the array
.ends kv_bias
