* kv_clamp: replica-biased bit-line clamp, hold follower and bleeds
* vclamp and vclo are joined at the top; apart here so a bench can break the loop
.subckt kv_clamp VDDH VSS IB VREF06 VCLO VCLAMP DL DLREF DLH SAIN SAREF

* bias current
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=2  $ 1 uA units of 8 um2 for the bleeds' matching; Vdsat 0.15 V under a 0.6 V line
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* line bleeds
* Each bleed is an instance of its own so that it mismatches independently.
XMbleed_dl DL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6  $ 6 uA: DL idles on the bleed alone, a smaller step into an erased read
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbleed_dlref DLREF IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6  $ matches XMbleed_dl
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbleed_dlh DLH IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=7  $ 7 uA: the hold follower idles at the trip level less DL's charge
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp followers
XMCC SAIN VCLAMP DL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1  $ W/L 30: 16 uA near weak inversion, tau under 2 ns; L 0.8 um for less DIBL against the replica
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMCR SAREF VCLAMP DLREF VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1  $ matches XMCC
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u

* hold follower
XMCH HD VCLAMP DLH VSS sg13_hv_nmos w=12u l=0.8u ng=3 m=1  $ half of XMCC
+ ad=2.28p as=3.04p pd=13.52u ps=18.08u
XMHD HD HD VDDH VDDH sg13_hv_pmos w=5.6u l=3u ng=2 m=1  $ 7/10 of kv_ref's 8 um diode at 10 uA: XMCH's drain sits where XMCC's does
+ ad=1.06p as=1.90p pd=6.36u ps=12.56u

* replica leg
XMRD RD RD VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1  $ copy of kv_ref's diode: XMREP's VDS is XMCC's
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMREP RD VCLAMP RDL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1  $ matches XMCC
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMRSW RDL VDDH RBL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1  $ kv_colsw's read switch, gate on VDDH: its drop is in the loop
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMRS RBL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=10  $ bleed 6 uA + 4 uA: the erased line's window centred on VREF06
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ota bias
XMTS TD IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTD TD TD VDDH VDDH sg13_hv_pmos w=2u l=4u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT TAIL TD VDDH VDDH sg13_hv_pmos w=2u l=4u ng=1 m=1             $ tail 1 uA
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ota input pair
XMP1 NA VREF06 TAIL VDDH sg13_hv_pmos w=8u l=2u ng=2 m=1          $ 16 um2: offset sigma near 1.5 mV
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMP2 NB RBL TAIL VDDH sg13_hv_pmos w=8u l=2u ng=2 m=1             $ matches XMP1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ota loads
XMN1 NA NA VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1              $ 16 um2, long: little gm against the pair's, so its mismatch adds under 1 mV
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 NB NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 NC NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 NC NC VDDH VDDH sg13_hv_pmos w=4u l=8u ng=1 m=1  $ 32 um2, long, as XMN1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4 VCLO NC VDDH VDDH sg13_hv_pmos w=4u l=8u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN4 VCLO NA VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* loop compensation
XCC VCLO VSS cap_cmim w=26u l=26u m=1  $ 1 pF dominant pole: unity gain near 1 MHz; holds VCLAMP against DL's kicks
.ends kv_clamp
