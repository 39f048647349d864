* kv_ls -- VDDL-to-VDDH level shifter, non-inverting (Kavrel read channel)
*
* IN   : VDDL-level logic input (kit standard cells)
* OUT  : follows IN at VDDH levels
* OUTB : complement of OUT at VDDH levels
*
* An lv inverter makes INB; two sg13_hv NMOS pull-downs, gated at VDDL
* levels only, flip a weak cross-coupled sg13_hv PMOS pair. No static
* path in either state. The sizing is set by sf_cold (slow NMOS at
* VDDL = 1.08 V and -40 C against fast PMOS at VDDH = 3.6 V): there the
* 3 um pull-down sinks about 130 uA and the 0.3/0.5 pull-up it fights
* about 70 uA (at 1 V below VDDH), so the node falls through the flip
* point with 2:1 margin; the same pull-up still lifts 10 fF plus the
* cell's own few fF through VDDH/2 within about 1 ns at ss_cold.
* Six devices: the channel holds about 45 of these.

.subckt kv_ls IN OUT OUTB VDDL VDDH VSS

* lv input inverter: only loads are the 3 um hv gate (~5 fF) and wiring;
* 2:1 P:N for a balanced edge at VDDL
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hv pull-downs, gate swing VDDL only: 3 um overpowers the pull-up about
* 2:1 at sf_cold and keeps each flip under 0.5 ns there (2 um against a
* 0.4/0.45 pull-up took 3.9 ns: doc/notes/kv_ls.md)
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN2 OUT INB VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* hv cross-coupled pull-ups: narrow and a little long (0.3/0.5) to lose
* the fight at sf_cold, yet wide enough for a 1 ns rise into 10 fF at
* ss_cold (VDDH 3.0 V, slow PMOS)
XMP1 OUTB OUT VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 OUT OUTB VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends kv_ls
