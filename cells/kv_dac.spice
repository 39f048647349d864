* kv_dac -- 5-bit binary current-steering trim DAC (Kavrel read channel)
*
* VDDH, VSS   : supplies (the HALF unit dumps into VDDH)
* IB          : 1 uA from the bias block's PMOS source, into the diode here
* SAIN, SAREF : cell-side and reference-side sense nodes (0.75 V to VDDH)
* T4..T0      : code bits, VDDH levels (kv_ls OUT); Tk high steers group k
*               to SAIN
* T4B..T0B    : their complements (kv_ls OUTB); TkB high steers group k to
*               SAREF
* HF, HFB     : HALF unit to SAREF (HF high) or to VDDH (HFB high)
*
* Unit sink 0.125 uA: an sg13_hv NMOS 0.5/16 um, mirrored from an 8-unit
* diode that takes IB. Groups of 1, 2, 4, 8 and 16 units, one instance
* each with m = units, so each group's mismatch draw has the statistics
* of its area. No unit ever turns off: each group is steered between SAIN
* and SAREF by a pair of hv NMOS switches, so code C draws C units from
* SAIN and 31 - C from SAREF, whose share the mirror copies into SAIN:
*   cell side - reference side = (2 C - 31) x 0.125 uA = (C - 15.5) x 0.25 uA
* The HALF unit adds 0.125 uA to SAREF when HF is high, else it flows
* from VDDH. Total 32 units = 4 uA, plus the 1 uA of IB. On the sense
* nodes the code leaves the data lines, and so the clamp, untouched.
* Headroom: at 0.125 uA the unit runs at gm/Id of about 6 (Vgs - Vt
* near 0.25 V; Vgs 0.82-1.0 V over the corners) and stays saturated down
* to about 0.4 V at its drain; the switch on the conducting side follows
* its sense node from 0.75 V (an erased read's lowest SAIN) up to about
* VDDH - 1.2 V, above which it cascodes the sink.
* HF switching moves the HALF sink's drain by 1.7 V and kicks the shared
* gate by about 0.3 mV (0.2 % of all sinks, recovering over about 100 ns:
* doc/notes/kv_dac.md).

.subckt kv_dac VDDH VSS IB SAIN SAREF T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B HF HFB

* ---- mirror input: 8 units in one diode, so IB = 1 uA sets 0.125 uA
* per unit; long L for output resistance and matching (8 um^2 a unit)
XMB IB IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=8
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- unit sinks, groups of 1, 2, 4, 8, 16 (same unit, m = units)
XMU0 N0 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU1 N1 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=2
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU2 N2 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=4
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU3 N3 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=8
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU4 N4 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=16
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
* HALF unit: one more unit of its own
XMUH NH IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- steering switches: 0.5/0.45 um passes 2 uA (the 16-unit group)
* and keeps the junctions on SAIN and SAREF under 0.3 fF each
XS0A N0 T0 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS0B N0 T0B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1A N1 T1 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1B N1 T1B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2A N2 T2 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2B N2 T2B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3A N3 T3 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3B N3 T3B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4A N4 T4 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4B N4 T4B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
* HALF unit: to SAREF, or dumped into VDDH so that it never turns off
XSHA NH HF SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSHB NH HFB VDDH VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends kv_dac
