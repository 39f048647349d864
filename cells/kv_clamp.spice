* kv_clamp -- replica-biased bit-line clamp with bleeds (Kavrel read channel)
*
* VDDH, VSS : supplies
* IB        : 2 uA from the bias block's PMOS source, into the diode here
* VREF06    : 0.60 V reference from the bias block (gate load only)
* VCLO      : the OTA's output, with the loop's dominant-pole MIM
* VCLAMP    : the gates of Mcc, Mcr and the replica; joined to VCLO at the
*             level above (kept apart here so that a bench can break the
*             loop at VCLAMP)
* DL, DLREF : cell-side and reference-side data lines
* SAIN      : cell-side sense node (Mcc drain), SAREF: reference side (Mcr)
*
* Mcc and Mcr are identical sg13_hv NMOS followers whose gates sit on
* VCLAMP: each holds its data line, and through the column switch the
* selected bit line, at VCLAMP - VGS - I x Ron, and passes the line's
* current up into the sense node. No bit line is precharged.
* VCLAMP comes from a replica leg: a copy of Mcc in series with a copy of
* the column switch (gate on VDDH), carrying what Mcc carries in an erased
* read (bleed 6 uA + erased cell 10 uA + half the DAC 2 uA = 18 uA), its
* drain on a copy of the mirror's diode so that its VDS matches Mcc's. A
* single-stage OTA forces the replica's bit-line node RBL to VREF06, so an
* erased cell's bit line sits at 0.60 V with the switch drop included.
* A bleed of 6 uA on DL and on DLREF keeps both followers conducting when
* no cell does, so the lines settle fast at low cell current and idle
* only nUt x ln(18/8), 30-50 mV, above clamp level.
* Loop: OTA gm (about 25 uS) into 1 pF at VCLO is the dominant pole (UGB
* near 3 MHz); the follower node RBL (1/gm about 4 kOhm on a few fF) and
* the OTA's mirror nodes lie above 100 MHz, so the phase margin is near 90
* degrees. The 1 pF also holds VCLAMP against the kicks that DL's switch
* events couple through Mcc's and Mcr's gate capacitance.

.subckt kv_clamp VDDH VSS IB VREF06 VCLO VCLAMP DL DLREF SAIN SAREF

* ---- bias: IB into a diode of two 1 uA units; every sink below is a
* copy of the unit (hv NMOS 2/4 um: WL = 8 um^2 for the bleeds' matching,
* Vdsat near 0.15 V so a sink on a 0.6 V line stays saturated)
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=2
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- bleeds, 6 uA each (6 units), the top of the plan's 4-6 uA: the more
* a follower idles at, the less its bit line moves when a cell turns on
* (clamp_high at ff_hot); separate instances, as they mismatch
* independently (sigma near 1.4 % each, about 0.1 uA of offset for both)
XMBL DL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBR DLREF IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=6
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- clamp followers: W/L = 30 (24/0.8, 6 fingers) keeps 18 uA near weak
* inversion (gm near 300 uS: DL settles with tau = C x (Ron + 1/gm) below
* 2 ns, and the step from idle to an erased read is smaller; 8/0.8 left the
* window's start 2-3 mV under 0.66 V at ff_hot), L above minimum for less
* DIBL between replica and clamp; their drain overlap (about 7 fF) is part
* of C_SAIN
XMCC SAIN VCLAMP DL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMCR SAREF VCLAMP DLREF VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u

* ---- replica leg: mirror-diode copy, Mrep (= Mcc), column-switch copy
* (= kv_colsw's read switch, gate on VDDH), sink of 18 units
XMRD RD RD VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMREP RD VCLAMP RDL VSS sg13_hv_nmos w=24u l=0.8u ng=6 m=1
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMRSW RDL VDDH RBL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMRS RBL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=18
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- OTA: symmetrical (current-mirror) OTA with a PMOS input pair, whose
* inputs work at 0.6 V and whose output swings from a Vdsat above VSS to a
* Vdsat below VDDH (VCLAMP needs 1.4-1.8 V over the corners).
* tail: one unit into a PMOS diode, copied 1:1 into the pair's tail
XMTS TD IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTD TD TD VDDH VDDH sg13_hv_pmos w=2u l=4u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT TAIL TD VDDH VDDH sg13_hv_pmos w=2u l=4u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* input pair, 0.5 uA a side: W*L = 16 um^2 for an offset sigma near 1.5 mV
XMP1 NA VREF06 TAIL VDDH sg13_hv_pmos w=8u l=2u ng=2 m=1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMP2 NB RBL TAIL VDDH sg13_hv_pmos w=8u l=2u ng=2 m=1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
* NMOS diode loads and their 1:1 copies
XMN1 NA NA VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 NB NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* RBL side: NB's copy turned up through a PMOS mirror to source into VCLO
XMN3 NC NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP3 NC NC VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP4 VCLO NC VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* VREF06 side: NA's copy sinks from VCLO. RBL below VREF06 steers the
* tail to MP2, so VCLO rises and lifts RBL back: negative feedback.
XMN4 VCLO NA VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- dominant pole: 1 pF MIM on the OTA output (26 x 26 um)
XCC VCLO VSS cap_cmim w=26u l=26u m=1

* wire estimates: DL and DLREF cross the clamp and the DAC, VCLAMP runs to
* three gates, RBL and the mirror nodes are local
CWDL DL VSS 10f
CWDR DLREF VSS 10f
CWVC VCLAMP VSS 5f
CWRB RBL VSS 2f

CWNA NA VSS 1f                                                   $ wire estimate: OTA internal node, a few um
CWNB NB VSS 1f                                                   $ wire estimate: OTA internal node
CWNC NC VSS 1f                                                   $ wire estimate: OTA internal node
CWTL TAIL VSS 1f                                                 $ wire estimate: the OTA pair's common source
CWRD RD VSS 1f                                                   $ wire estimate: replica leg, Mrep's drain to its PMOS load
CWRL RDL VSS 1f                                                  $ wire estimate: replica leg, Mrep's source to the switch copy
.ends kv_clamp
