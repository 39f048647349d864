* kv_bias: bias and 0.60 V reference of the Kavrel read channel (VDDH domain)
*
* Core: a self-biased sub-1 V bandgap (current-mode, resistor-ratio) built as a
* MOS beta multiplier whose degeneration is bipolar.  The NMOS pair N1/N2 forces
* V(A) = V(B); the PMOS mirror forces equal branch currents I.  Then
*   I = VEB1/R3 + VT*ln(8)/R1          (CTAT + PTAT, flat over temperature)
*   VREF06 = I*R4 = (R4/R3)*VEB1 + (R4/R1)*VT*ln(8) = 0.60 V
* All of it is ratios of one resistor type (rppd) and one bipolar (pnpMPA),
* so the rppd corners move the currents (+-10 %) but not VREF06.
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
* SG being a pnp VEB plus one wide-NMOS VGS at 0.45 uA.  It fades as VA nears
* VEB1, where the bipolars give the loop its gain above one (below that the
* loop sees only R3a against R3b, a gain of one).  At the operating point it
* leaks 2-5 nA into A (~1 mV on VREF06, inside the sizing).  Settles in 2-4 us
* after a 1 us ramp from 0 V.  Static cost of the start-up: Pw's 0.4-0.56 uA.
*
* Currents (tt, 27 C): core 2 x 2.0 uA, R4 branch 2.0 uA, outputs 7.0 uA,
* start-up 0.45 uA: about 13.6 uA from VDDH.
* Matching: VREF06 = VA-VB offset x R4/R1 (4.2) + P4/P2 ratio x 0.6 V, hence
* N1/N2 at 64 um2 and 16 um2 mirror units (sigma ~7 mV on VREF06, 10 samples).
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

* ---- NMOS forcing pair: N1/N2 long (4u) for VGS matching, cascodes 8u/1u
XN1c GN GN d1 VSS sg13_hv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ W/L 16x N1's: VGS lower, N1 stays saturated
XN1  d1 GN A VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u          $ 64 um2: its VGS offset to XN2 reaches VREF06 x4.2 (R4/R1)
XN2c PG GN d2 VSS sg13_hv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ absorbs the PG-GN drain difference
XN2  d2 GN B VSS sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u          $ matches XN1: VB = VA

* ---- bipolar/resistor network (one unit pnp = 2 um2 emitter)
XQ1  VSS VSS A pnpMPA a=2p p=6u                                  $ unit pnp, ~0.8 uA: VEB1 ~0.73 V at 27 C
XR3a A VSS VSS rppd w=0.5u l=1175u m=1 b=0                      $ R3 ~605k: VEB/R3 ~1.2 uA, the CTAT share (meander)
XR1  B E2 VSS rppd w=0.5u l=139u m=1 b=0                        $ R1 ~72k: VT*ln8/R1 ~0.8 uA; R3/R1 sets the zero tempco
XQ2  VSS VSS E2 pnpMPA a=2p p=6u m=8                             $ 8 units: dVEB = VT*ln8 = 54 mV at 27 C
XR3b B VSS VSS rppd w=0.5u l=1175u m=1 b=0                      $ matches XR3a (separate instance, own mismatch)

* ---- VREF06: a third branch current into R4, R4/R3 and R4/R1 set 0.600 V
XP4  VDDH PG x4 VDDH sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2    $ 2 uA, same unit as the core
XP4c x4 PG VREF06 VDDH sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2  $ self-cascode
XR4  VREF06 VSS VSS rppd w=0.5u l=585.5u m=1 b=0                $ R4 ~301k: 2.0 uA x R4 = 0.600 V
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
XNd  SG SG S1 VSS sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ wide diode: SG = VEB(Qs) + ~VT
XQs  VSS VSS S1 pnpMPA a=2p p=6u m=4                               $ 4 units at 0.45 uA: SG tracks VEB1 over temperature, ~45 mV below
XNsu PG SG A VSS sg13_hv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 1/50 of Nd's W/L: ~0.5 uA at VA=0, 2-5 nA at the op point

* ---- wire estimates
CwPG PG VSS 5f                                                   $ wire estimate: PG runs past seven mirror pairs
CwGN GN VSS 2f                                                   $ wire estimate
CwVR VREF06 VSS 3f                                               $ wire estimate: to the pin
.ends kv_bias
