* kv_wldrv: row driver, VDDL in, VDDH out
* The edge is set, not made fast: 550 ohm of rppd in series holds the WL edge in 1-2 ns at every corner.
.subckt kv_wldrv IN WL VDDL VDDH VSS

* level shifter, as kv_ls
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN1 LSB IN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1  $ 3 um beats the 0.3/0.5 pull-up 2:1 at sf_cold
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN2 LS INB VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMP1 LSB LS VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 LS LSB VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* buffer inverter
XMP3 MID LS VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1  $ drives the 20 um (about 40 fF) of output gates with edges near 0.3 ns
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 MID LS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverter
XMP4 DRV MID VDDH VDDH sg13_hv_pmos w=4.0u l=0.45u ng=1 m=4  $ 4 x 4 um, 250-450 ohm on: strong, so that the resistor sets the edge
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN4 DRV MID VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=1 m=1  $ one 4 um, 290-460 ohm: even rise and fall
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* series resistor
XR1 DRV WL VSS rppd w=4.0u l=8.4u m=1 b=0  $ 2.1 squares, about 550 ohm, centre the edge in 1-2 ns; 4 um wide for the 4.5 mA peak

* wire estimates
CW1 LS VSS 1f
CW2 MID VSS 2f

.ends kv_wldrv
