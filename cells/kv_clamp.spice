* kv_clamp -- replica-biased bit-line clamp, hold-line follower and bleeds
* vclamp and vclo are joined at the top; apart here so a bench can break the loop
.subckt kv_clamp VDDH VSS IB VREF06 VCLO VCLAMP DL DLREF DLH SAIN SAREF

* bias: IB (2 uA) into two 1 uA units; every sink below copies the unit
* 8 um2 a unit for the bleeds' matching; Vdsat 0.15 V on a 0.6 V line
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=2
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bleeds: separate instances, as they mismatch independently
* 6 uA: DL idles on the bleed alone, a smaller step into an erased read
XMBL DL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBR DLREF IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 7 uA: the half-size hold follower idles at the trip level less DL's charge (doc/notes/trim_drift.md)
XMBH DLH IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=7
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp followers
* W/L 30: 16 uA near weak inversion, tau < 2 ns; L 0.8 for less DIBL against the replica
XMCC SAIN VCLAMP DL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMCR SAREF VCLAMP DLREF VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u

* hold follower: DLH at DL's idle level, at Mcc's idle current density and drain voltage
* half of XMCC at half its idle current (bleed 3 uA against 6)
XMCH HD VCLAMP DLH VSS sg13_hv_nmos w=12u l=0.8u ng=3 m=1
+ ad=2.28p as=3.04p pd=13.52u ps=18.08u
* Mpd's current density at 7 uA (8u at 10 uA), so Mch's drain sits where Mcc's does
XMHD HD HD VDDH VDDH sg13_hv_pmos w=5.6u l=3u ng=2 m=1
+ ad=1.06p as=1.90p pd=6.36u ps=12.56u

* replica leg: mirror-diode copy, Mrep, read-switch copy, sink of bleed + 4 uA
* Mpd's copy: Mrep's VDS is Mcc's
XMRD RD RD VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMREP RD VCLAMP RDL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
* kv_colsw's read switch, gate on VDDH: its drop is in the loop
XMRSW RDL VDDH RBL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u
* 10 uA = bleed 6 + 4: the erased line's window centred on VREF06
XMRS RBL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=10
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OTA: symmetrical, PMOS pair at a 0.6 V input, output 1.3-1.5 V over the corners
* one unit into the tail's PMOS diode
XMTS TD IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTD TD TD VDDH VDDH sg13_hv_pmos w=2u l=4u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT TAIL TD VDDH VDDH sg13_hv_pmos w=2u l=4u ng=1 m=1             $ tail 1 uA
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1 NA VREF06 TAIL VDDH sg13_hv_pmos w=8u l=2u ng=2 m=1          $ 16 um2: offset sigma near 1.5 mV
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMP2 NB RBL TAIL VDDH sg13_hv_pmos w=8u l=2u ng=2 m=1             $ matches XMP1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMN1 NA NA VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1              $ 16 um2, long: little gm against the pair's, so its mismatch adds under 1 mV
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 NB NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* RBL side, turned up into VCLO
XMN3 NC NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 32 um2, long, as XMN1
XMP3 NC NC VDDH VDDH sg13_hv_pmos w=4u l=8u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4 VCLO NC VDDH VDDH sg13_hv_pmos w=4u l=8u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
* VREF06 side: RBL low lifts VCLO
XMN4 VCLO NA VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 1 pF dominant pole: the loop crosses unity near 1 MHz; holds VCLAMP against DL's kicks
XCC VCLO VSS cap_cmim w=26u l=26u m=1
.ends kv_clamp
