* kv_colsw: column read, hold and write switches
.subckt kv_colsw BL DL DLH SEL SELB WREN WBL VSS

XMS BL SEL DL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1  $ read switch: Ron 0.5-0.9 kOhm over the corners; minimum L for the least channel charge
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMH BL SELB DLH VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1  $ hold switch, the read switch's size: its turn-off charge on BL cancels the read switch's turn-on charge
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMW BL WREN WBL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1  $ write switch, the read switch's Ron; off in the channel (WREN low)
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u

.ends kv_colsw
