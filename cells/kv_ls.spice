* kv_ls: level shifter, VDDL to VDDH
.subckt kv_ls IN OUT OUTB VDDL VDDH VSS

* input inverter
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1  $ 2:1 P:N for a balanced edge at VDDL
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hv pull-downs
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1  $ 3 um sinks 130 uA against the pull-up's 70 uA at sf_cold
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN2 OUT INB VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1  $ matches XMN1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* cross-coupled pull-ups
XMP1 OUTB OUT VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1  $ 0.3/0.5 um: loses to the pull-downs at sf_cold, lifts 10 fF in 1 ns at ss_cold
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 OUT OUTB VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1  $ matches XMP1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends kv_ls
