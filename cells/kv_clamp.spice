* kv_clamp -- replica-biased bit-line clamp, hold-line follower and bleeds
* vclamp and vclo are joined at the top; apart here so a bench can break the loop
.subckt kv_clamp VDDH VSS IB VREF06 VCLO VCLAMP DL DLREF DLH SAIN SAREF

* bias: IB (2 uA) into a diode of two 1 uA units; every sink below copies the unit
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=2                $ 8 um2 a unit for the bleeds' matching; Vdsat 0.15 V on a 0.6 V line
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bleeds: separate instances, as they mismatch independently
XMBL DL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6                $ 6 uA: DL idles on the bleed alone; less step into an erased read
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBR DLREF IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6             $ matches XMBL
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBH DLH IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=3               $ 3 uA: half of XMBL, for the half-size hold follower
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp followers
XMCC SAIN VCLAMP DL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1        $ W/L 30: 16 uA near weak inversion, tau = C(Ron + 1/gm) < 2 ns; L 0.8 for less DIBL against the replica
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMCR SAREF VCLAMP DLREF VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1    $ matches XMCC
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u

* hold follower: DLH at DL's idle level, at Mcc's idle current density and drain voltage
XMCH HD VCLAMP DLH VSS sg13_hv_nmos w=12u l=0.8u ng=3 m=1         $ half of XMCC at half its idle current (bleed 3 uA against 6)
+ ad=2.28p as=3.04p pd=13.52u ps=18.08u
XMHD HD HD VDDH VDDH sg13_hv_pmos w=2.4u l=3u ng=1 m=1            $ Mpd's current density at 3 uA (8u at 10 uA): Mch's drain sits where Mcc's does
+ ad=0.82p as=0.82p pd=5.48u ps=5.48u

* replica leg: mirror-diode copy, Mrep (= Mcc), read-switch copy, sink of bleed + erased cell
XMRD RD RD VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1              $ Mpd's copy: Mrep's VDS is Mcc's
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMREP RD VCLAMP RDL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1        $ matches XMCC
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMRSW RDL VDDH RBL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1       $ kv_colsw's read switch, gate on VDDH: its drop is in the loop
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMRS RBL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=10              $ 10 uA = bleed 6 + 4: the erased line's window (idle level to settled level) centred on VREF06
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OTA: symmetrical, PMOS pair at a 0.6 V input, output 1.4-1.8 V over the corners
XMTS TD IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1                $ one unit into the tail's PMOS diode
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
XMN2 NB NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1              $ matches XMN1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 NC NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1              $ RBL side, turned up into VCLO
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 NC NC VDDH VDDH sg13_hv_pmos w=4u l=8u ng=1 m=1            $ 32 um2, long, as XMN1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4 VCLO NC VDDH VDDH sg13_hv_pmos w=4u l=8u ng=1 m=1            $ matches XMP3
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN4 VCLO NA VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1              $ VREF06 side sinks: RBL low lifts VCLO
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

XCC VCLO VSS cap_cmim w=26u l=26u m=1                             $ 1 pF dominant pole: UGB near 3 MHz; holds VCLAMP against DL's kicks
.ends kv_clamp
