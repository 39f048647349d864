* kv_dac: 5-bit current-steering trim DAC with the HALF unit and the verify margin
* No unit ever turns off: the code and the mode steer groups between the sense nodes and leave the data lines alone.
.subckt kv_dac VDDH VSS IB SAIN SAREF T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B HF HFB MA MAB MB MBB

* mirror input
XMB IB IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=8  $ 8 units in one diode: IB 1 uA sets 0.125 uA a unit; long L for output resistance and matching, 8 um2 a unit
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* unit groups
XMU0 N0 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU1 N1 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=2
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU2 N2 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=4
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU3 N3 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=8
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMU4 N4 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=16
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMUH NH IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* verify margin groups
* A read keeps group A on SAIN and group B on SAREF, so the margin adds no difference and only verify reads move the trip.
XMARGIN_A MARGIN_A IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=10  $ 10 trim units, 1.25 uA, so one group moved across the pair moves the trip 2.5 uA
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMARGIN_B MARGIN_B IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=10
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* steering switches
XS0A N0 T0 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  $ 0.5/0.45 um passes the 16-unit group's 2 uA with under 0.3 fF of junction on SAIN and SAREF
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS0B N0 T0B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1A N1 T1 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1B N1 T1B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2A N2 T2 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2B N2 T2B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3A N3 T3 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3B N3 T3B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4A N4 T4 SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4B N4 T4B SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* half unit steering
XSHA NH HF SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSHB NH HFB VDDH VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* margin steering
XSA_SAIN MARGIN_A MA SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  $ sized as the trim switches, which pass 2 uA
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSA_SAREF MARGIN_A MAB SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSB_SAIN MARGIN_B MB SAIN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSB_SAREF MARGIN_B MBB SAREF VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends kv_dac
