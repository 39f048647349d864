* kv_sa: sense amplifier, VDDH preamplifier and StrongARM latch on VDDL
.subckt kv_sa VDDH VDDL VSS IB SAIN SAREF SAEN DOUT

* bias current
XMB  IB   IB   VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ L 2 um for output resistance; Vdsat near 0.15 V, so the tail works down to a 1.3 V input common mode
XMT  TAIL IB   VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ tail 4 uA (1:2): the preamp's speed from a 2 uA pin
XBL1 D1   IB   VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ bleed 0.5 uA (1:4): the side turned off keeps a current and returns within 1 ns
XBL2 D2   IB   VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ matches XBL1

* preamplifier input pair
XM1  D1   SAIN  TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1  $ W/L 16 near weak inversion at 2 uA a side; 4 um2: 12.5 fF on SAIN, 5 mV sigma
XM2  D2   SAREF TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1  $ matches XM1

* pmos loads, 1:2 towards ground
XP1  D1   D1   VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ short and small: the diode node settles in about 1 ns; 0.8 V below VDDH leaves the pair headroom
XP2  D2   D2   VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ matches XP1
XP3  ON   D1   VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP4  OP   D2   VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* nmos loads
XMD1 ON   ON   VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMD2 OP   OP   VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMX1 ON   OP   VSS VSS sg13_hv_nmos w=0.75u l=0.5u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u m=1  $ Wx/Wd 0.75: cancels 75 % of the diode conductance and stays clear of latching
XMX2 OP   ON   VSS VSS sg13_hv_nmos w=0.75u l=0.5u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u m=1  $ matches XMX1

* output clamp
XC1  OP   OP   ON  VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1  $ lv diodes back to back: a fully steered preamp held to 0.5 V, idle at small signals
XC2  ON   ON   OP  VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1  $ matches XC1

* strongarm latch
* OP high: XN1 wins, XA falls, the SR latch sets and DOUT goes to 1.
XN0  TL   SAEN VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ 2 um, sized by the delay budget of SAEN to DOUT
XN1  PA   OP   TL   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ 1u/0.13u: 15 mV sigma, 2 mV referred through the preamp; a small load on its outputs
XN2  PB   ON   TL   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ matches XN1
XN3  XA   XB   PA   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ small: their load is one NAND input each
XN4  XB   XA   PB   VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP5  XA   XB   VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP6  XB   XA   VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* reset while SAEN is low
XP7  XA   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP8  XB   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP9  PA   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP10 PB   SAEN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* sr latch and driver
XSR1 Q  XA QB VDDL VSS sg13g2_nand2_1
XSR2 QB XB Q  VDDL VSS sg13g2_nand2_1
* buf_4, not buf_2: kv_col multiplies buf_2 by m, which ngspice refuses on a kit cell that two leaves define.
XDRV DOUT Q VDDL VSS sg13g2_buf_4

.ends kv_sa
