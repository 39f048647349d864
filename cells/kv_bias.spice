* kv_bias: beta-multiplier bias, VREF06 and the blocks' bias currents
* npn13G2 diodes, not pnpMPA: the pnp's base-resistance model stalls Newton in long runs
.subckt kv_bias VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM

* core branch a, into XN1
XP1  VDDH PG x1 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4  $ 4 units of 1 uA, 2u/16u in strong inversion: its area sets the P1/P2 ratio error (1.6 mV) and PG's speed
XP1c x1 PG GN VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4  $ self-cascode, 4u/1u

* core branch b
XP2  VDDH PG x2 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4  $ matches XP1
XP2c x2 PG PG VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4  $ matches XP1c; composite diode

* forcing pair
XN1  GN GN A VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=8  $ 512 um2: its VGS offset reaches VREF06 x3.2 (1.5 mV)
XN2  PG GN B VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=8  $ matches XN1; L = 8u: its VDS, up to 0.9 V off N1's, moves VREF06 1 mV or less

* Every npn has selft=0 because its thermal node stalls the solver at zero current and at -40 C.
* q1, eight single units
XQ1_1 A A VSS VSS npn13G2 Nx=1 selft=0  $ 0.20 uA a unit, VBE1 0.62 V at 27 C
XQ1_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 A A VSS VSS npn13G2 Nx=1 selft=0

* ptat and ctat resistors
XR3a A VSS VSS rppd w=1u l=1015u m=1 b=0  $ R3 261k: VBE1/R3 2.39 uA, the CTAT share; 1 um wide for matching
XR1  B E2 VSS rppd w=1u l=217.9u m=1 b=0  $ R1 56.1k: VT*ln30/R1 1.62 uA; R3/R1 = 4.65 sets the zero tempco
XR3b B VSS VSS rppd w=1u l=1015u m=1 b=0  $ matches XR3a

* q2, 24 units
XQ2_01 E2 E2 VSS VSS npn13G2 Nx=10 selft=0  $ N = 240/8 = 30: dVBE 91 mV at 27 C
XQ2_02 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_03 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_04 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_05 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_06 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_07 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_08 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_09 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_10 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_11 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_12 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_13 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_14 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_15 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_16 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_17 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_18 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_19 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_20 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_21 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_22 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_23 E2 E2 VSS VSS npn13G2 Nx=10 selft=0
XQ2_24 E2 E2 VSS VSS npn13G2 Nx=10 selft=0

* vref06 output
XP4  VDDH PG x4 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ 2 uA; the P4/P2 ratio error reaches VREF06 x 0.6 V: 1.0 mV
XP4c x4 PG VREF06 VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2  $ self-cascode
XR4  VREF06 VSS VSS rppd w=1u l=1165u m=1 b=0  $ R4 299k: 2.00 uA x R4 = 0.600 V; IBTIM = VREF06/R4
XC4  VREF06 VSS cap_cmim w=20u l=20u  $ 0.6 pF: holds VREF06 against the gates' kickback (tau 180 ns)

* bias current outputs
XP5  VDDH PG x5 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ IBTIM 2 uA = VREF06/R4
XP5c x5 PG IBTIM VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
XP6  VDDH PG x6 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ IBCL 2 uA (clamp)
XP6c x6 PG IBCL VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
XP7  VDDH PG x7 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ IBDAC 1 uA (trim DAC): one unit
XP7c x7 PG IBDAC VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP8  VDDH PG x8 VDDH sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ IBSA 2 uA (sense amplifier)
XP8c x8 PG IBSA VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2

* start-up circuit
* SG sits at VBE(Qs) + VGS(Nd) and SGK at SG + VSG(Pd), fed from one weak pull-up.
XPw  SGK VSS VDDH VDDH sg13_hv_pmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak always-on pull-up, 0.3-0.6 uA
XPd  SG SG SGK SGK sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ PMOS diode: SGK 0.7-0.9 V above SG
XNd  SG SG S1 VSS sg13_hv_nmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ diode: Nsu's threshold plus the VBE offset below
XQs  S1 S1 VSS VSS npn13G2 Nx=1 selft=0 m=64  $ 64 units at 6 nA each: SG tracks VBE1, 92 mV below
XNsu PG SG A VSS sg13_hv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ injector: feeds A until VA nears VBE1; 0.35-3.0 nA left at the operating point
XNk  PG SGK GN VSS sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ kick: PG into GN until GN nears its operating value, then off (under 60 pA)

* wire estimates
CwPG PG VSS 5f
CwGN GN VSS 2f
CwVR VREF06 VSS 3f
CwA  A    VSS 3f
CwB  B    VSS 2f
CwE2 E2   VSS 3f
.ends kv_bias
