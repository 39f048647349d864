* kv_ref -- reference branch: PMOS mirror load and equaliser (Kavrel read channel)
*
* VDDH, VSS : supplies
* SAIN      : cell-side sense node (the clamp's Mcc drain)
* SAREF     : reference-side sense node (the clamp's Mcr drain)
* EQ, EQB   : equalise, VDDH levels (kv_ls OUT and OUTB of the timer's EQ);
*             EQ high shorts SAIN to SAREF
*
* Mpd, a diode on SAREF, takes the reference side's current (reference
* cell 5 uA + bleed 6 uA + DAC leg, 11-15 uA) and Mpm copies it 1:1 into
* SAIN, where the cell side's current is taken away: the difference
* charges SAIN once EQ opens. Long L for the matching (sigma of the 1:1
* ratio near 0.5 % with W*L = 24 um^2 a device) and for the output
* resistance; W/L = 2 keeps |VGS| near 1.3-1.5 V at 12 uA so that SAREF sits
* 1.5-2.2 V above VSS at VDDH = 3.0-3.6 V, where Mcc stays saturated and
* the preamplifier's pair works. Dummies at both ends of the interdigitated
* pair keep its edges alike in layout.
* C_SAIN sets the signal: (Icell - Iref) x (t_sa - t_eq) / C_SAIN. With the
* junctions, Mcc, the preamp input and this MIM about 80 fF, 5 uA for 7 ns
* gives about 0.45 V, and the worst trimmed difference (9 uA) keeps SAIN
* above Mcc's saturation edge until SAEN. The same MIM on SAREF keeps the
* two nodes alike for the equaliser's release.

.subckt kv_ref VDDH VSS SAIN SAREF EQ EQB

* mirror: diode on SAREF, 1:1 copy into SAIN (interdigitated in layout)
XMPD SAREF SAREF VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMPM SAIN SAREF VDDH VDDH sg13_hv_pmos w=8u l=3u ng=2 m=1
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
* end dummies of the mirror row, off (gate on VDDH)
XMPX1 VDDH VDDH VDDH VDDH sg13_hv_pmos w=4u l=3u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPX2 VDDH VDDH VDDH VDDH sg13_hv_pmos w=4u l=3u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* equaliser: hv transmission gate, about 3 kOhm at SAIN near 2 V, small
* beside the diode's 1/gm (about 15 kOhm), so EQ holds SAIN = SAREF within
* a few mV; minimum length for the least charge at its release
XMEN SAIN EQ SAREF VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
+ ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMEP SAIN EQB SAREF VDDH sg13_hv_pmos w=3u l=0.45u ng=1 m=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* sense-node capacitors (MIM, about 1.5 fF/um^2): 40 fF each, with about
* 40 fF of junctions, gates and wire, for C_SAIN near 80 fF
XCSI SAIN VSS cap_cmim w=5.2u l=5.2u m=1
XCSR SAREF VSS cap_cmim w=5.2u l=5.2u m=1

.ends kv_ref
