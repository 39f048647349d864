* kv_ref: reference branch, PMOS mirror load and equaliser
.subckt kv_ref VDDH VSS SAIN SAREF EQB

* mirror, interdigitated in layout
XMPD SAREF SAREF VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1  $ 24 um2: ratio sigma near 0.5 %; W/L 2 keeps SAREF 1.7-2.4 V above VSS, Mcc saturated
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMPM SAIN SAREF VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1  $ matches XMPD, 1:1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u

* row end dummies
XMPX1 VDDH VDDH VDDH VDDH sg13_hv_pmos w=4u l=3u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPX2 VDDH VDDH VDDH VDDH sg13_hv_pmos w=4u l=3u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* equaliser pmos
* The equaliser is the PMOS alone: an NMOS half sits near its threshold at 3.0 V, and its release charge on SAIN moved the trip with VDDH.
XMEP SAIN EQB SAREF VDDH sg13_hv_pmos w=3u l=0.45u ng=1 m=1  $ about 3 kOhm near 2 V, small beside the diode's 15 kOhm; minimum L for the least release charge
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* sense-node capacitors
XCSI SAIN VSS cap_cmim w=5.2u l=5.2u m=1  $ 40 fF: with 40 fF of junctions, gates and wire, C_SAIN near 80 fF
XCSR SAREF VSS cap_cmim w=5.2u l=5.2u m=1  $ matches XCSI

.ends kv_ref
