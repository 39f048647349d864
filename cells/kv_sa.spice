* kv_sa - sense amplifier of the Kavrel read channel
*
* SAIN (cell side) and SAREF (reference side) sit near VDDH minus a PMOS
* diode voltage (1.6-2.6 V). A VDDH preamplifier (hv NMOS pair, PMOS diode
* loads mirrored 1:2 into ground-referenced NMOS loads) gives a differential
* gain of about 7 and outputs near 0.75 V that lv devices may take; a
* StrongARM latch on VDDL, clocked by SAEN, decides; a NAND SR latch holds the
* decision while the StrongARM resets; a buffer drives DOUT.
*   SAEN low : StrongARM reset (outputs precharged high), SR latch holds.
*   SAEN rise: decide.  DOUT = 1 when V(SAIN) < V(SAREF) (erased cell).
* IB: 2 uA into the pin from the bias block's PMOS source on VDDH.
*
* Static currents (tt): IB 2 uA; tail 4 uA; bleeds 2 x 0.5 uA; outputs
* 2 x 5 uA by ratio (5.6 uA each with the copies' higher drain voltage):
* 19 uA from VDDH with IB. The latch draws only dynamic current, about
* 1 uA from VDDL at 25 MHz reads.
*
* Recovery: SAIN may sit a volt from SAREF until the next read's
* equalisation, which steers the whole tail to one side. The small PMOS
* mirror, the drain bleeds and the output clamp let the preamp come back
* from that within the 4 ns equalisation and 7 ns sense window, though a
* 20 mV read right after a 1 V read of the other sign still reaches the
* latch with about half the preamp output of a lone 20 mV read (55 mV
* against 105 mV at tt). See doc/notes/kv_sa_recovery.md.

.subckt kv_sa VDDH VDDL VSS IB SAIN SAREF SAEN DOUT

* ---- bias: NMOS diode on IB, mirrored into the tail and the bleeds ----
* L=2u: high output resistance and little change with the tail node, which
* follows the input common mode; Vdsat near 0.15 V, so the tail still works
* at a 1.3 V input common mode
XMB  IB   IB   VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
* tail 4 uA (1:2): the preamp's speed, from a 2 uA pin
XMT  TAIL IB   VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
* bleeds 0.5 uA (1:4) on the pair drains: the PMOS diode of the side that
* the pair turns off keeps a current, so it returns within a nanosecond
XBL1 D1   IB   VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XBL2 D2   IB   VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* ---- preamplifier input pair ----
* W/L=16 puts 2 uA per side near weak inversion (gm/Id 21-28 /V over the
* corners); W*L = 4 um2 keeps the SAIN load near 12.5 fF, at 5 mV sigma of
* pair offset
XM1  D1   SAIN  TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XM2  D2   SAREF TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1

* ---- PMOS diode loads on VDDH, mirrored 1:2 towards ground ----
* short and small: the diode node carries four gates and must settle in
* about 1 ns after the pair was steered off; the diodes sit 0.8 V below
* VDDH, leaving the pair drain headroom at the 2.6 V input common mode
XP1  D1   D1   VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP2  D2   D2   VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP3  ON   D1   VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP4  OP   D2   VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* ---- ground-referenced NMOS loads: diode plus cross-coupled pair ----
* for differential signals the cross pair cancels 75% of the diode
* conductance (the gain); for common mode it adds to it, so the output common
* mode is one hv NMOS VGS at 5 uA (0.65-0.85 V) and stays below VDDL with
* the whole current on one side. Wx/Wd = 0.75 keeps it clear of latching.
XMD1 ON   ON   VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMD2 OP   OP   VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMX1 ON   OP   VSS VSS sg13_hv_nmos w=0.75u l=0.5u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u m=1
XMX2 OP   ON   VSS VSS sg13_hv_nmos w=0.75u l=0.5u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u m=1
* output clamp: two lv diodes back to back hold a full-steered preamp to
* about 0.5 V of difference (from 0.9 V), so it recovers sooner; they carry
* nothing at the 0.15 V a small signal makes
XC1  OP   OP   ON  VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1
XC2  ON   ON   OP  VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1

* ---- StrongARM latch on VDDL ----
* OP high -> XN1 wins -> XA falls -> SR latch sets -> DOUT = 1
* tail: 2u, sized by the delay budget (SAEN to DOUT 0.6 ns at ss_cold)
XN0  TL   SAEN VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
* input pair: 1u x 0.13u, about 15 mV sigma between the two, 2 mV at the
* SA input after the preamp gain; a small gate load on the preamp outputs
XN1  PA   OP   TL   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XN2  PB   ON   TL   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
* cross-coupled inverters: small, the load is one NAND input each
XN3  XA   XB   PA   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XN4  XB   XA   PB   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP5  XA   XB   VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP6  XB   XA   VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
* reset switches: outputs and internal nodes to VDDL while SAEN is low,
* done in well under the 20 ns low phase
XP7  XA   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP8  XB   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP9  PA   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP10 PB   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* ---- SR latch (holds while the StrongARM resets) and DOUT driver ----
* both inputs high during reset: hold; XA low sets Q, XB low resets it
XSR1 Q  XA QB VDDL VSS sg13g2_nand2_1
XSR2 QB XB Q  VDDL VSS sg13g2_nand2_1
* buf_4: a flip-flop D input, the logic's input bridge and about 20 fF of
* wire; not buf_2, which kavrel.spice also uses with m = cols (two leaves
* naming one kit cell make a repeated definition, on which ngspice drops m:
* doc/notes/ngspice_m_repeated_subckt.md)
XDRV DOUT Q VDDL VSS sg13g2_buf_4

.ends kv_sa
