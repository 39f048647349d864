* kv_wldrv -- row select (word-line) driver, non-inverting (Kavrel read channel)
*
* IN : VDDL-level row select from the logic
* WL : the row's select line at VDDH levels, high when IN is high
*
* A kv_ls-class shifter (its own transistors), one sizing hv inverter and
* a strong hv output inverter that drives the line through a series rppd
* resistor. The edge is set on purpose rather than made as fast as
* possible: the same cell drives the reference and calibration rows and
* stands for the array's row driver, so its WL edge must stay within
* 1-2 ns (10-90 %, at the WL pin) at every corner. A bare MOS driver
* sized for that swings about 2.2x over the corners (the hv PMOS alone
* changes 2x from fs_hot to sf_cold). Here the output transistors are
* made fairly strong (250-450 ohm on, over the corners) and 550 ohm of
* rppd in series (+-10 % over the corners, 170 ppm/K) sets the larger,
* steadier part of the source resistance the line sees: the edge then
* spans 1.2-1.75 ns over the five corners.
* The line in the bench: 512 fF in 8 RC segments of 1 kOhm and 64 fF.

.subckt kv_wldrv IN WL VDDL VDDH VSS

* ---- level shifter (as kv_ls): load here is only the 3 um of XMP3/XMN3
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pull-downs gated at VDDL: 3 um beats the 0.3/0.5 pull-up 2:1 at sf_cold
XMN1 LSB IN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN2 LS INB VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1 m=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
* weak cross-coupled pull-ups, as kv_ls
XMP1 LSB LS VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 LS LSB VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- sizing inverter LS -> MID: drives the 20 um of output gates
* (about 40 fF) with edges near 0.3 ns; its own 3 um input is what the
* shifter above was sized for
XMP3 MID LS VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 MID LS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- output inverter MID -> DRV: strong enough that the rppd below
* sets most of the edge; 4 x 4 um PMOS (250-450 ohm on over the
* corners) and one 4 um NMOS (290-460 ohm), which even rise and fall
XMP4 DRV MID VDDH VDDH sg13_hv_pmos w=4.0u l=0.45u ng=1 m=4
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN4 DRV MID VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- edge-setting series resistor: rppd 4 um wide (peak current about
* 3.6 V / 800 ohm = 4.5 mA, for well under a ns), 8.4 um long = 2.1
* squares, about 550 ohm; the length centres the edge in 1-2 ns
XR1 DRV WL VSS rppd w=4.0u l=8.4u m=1 b=0

* wire estimate: LS to the sizing inverter and MID across the output
* devices, a few um each
CW1 LS VSS 1f
CW2 MID VSS 2f

.ends kv_wldrv
