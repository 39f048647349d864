* kv_colsw -- column switch with charge-cancelling dummy and write switch
* (Kavrel read channel)
*
* BL   : the column's bit line (512 fF), held near 0.6 V by the clamp
* DL   : the local data line to the sense amplifier (about 150 fF)
* SEL  : column select, VDDH levels (kv_ls OUT)
* SELB : its complement, VDDH levels (kv_ls OUTB); gates the dummy
* WREN : write enable, VDDH levels; held low in this channel
* WBL  : the write path's bit-line driver node
*
* The read switch is sized for Ron <= 1 kOhm at every corner with the
* gate at VDDH and BL near 0.6 V (10-20 uA): the worst case is fs_hot
* (VDDH 3.0 V, slow NMOS at 85 C, about 0.9 kOhm); at ss_cold, where the
* 1 kOhm limit is specified, it is about 0.6 kOhm.
* Opening, the switch's channel charge splits between BL and DL; a
* half-width dummy on DL, both its ends on DL and its gate on SELB, turns
* on as the switch turns off and takes up the DL half of that charge.
* The dummy's two overlap capacitances equal the switch's one on DL, so
* the gate feedthrough cancels as well. With real kv_ls edges (SEL falls
* before SELB rises) the dummy over-cancels a little: +0.5 to +2.3 fC
* against -5.5 to -7.8 fC without it (doc/notes/kv_colsw.md).

.subckt kv_colsw BL DL SEL SELB WREN WBL VSS

* read switch BL-DL: 2.5 um for Ron 0.9 kOhm at fs_hot (2 um gives
* 1.1 kOhm there); minimum hv length for the least channel charge
XMS BL SEL DL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u

* charge-cancelling dummy: half the switch width, same length, drain and
* source both on DL, gate SELB (the opposite phase)
XMD DL SELB DL VSS sg13_hv_nmos w=1.25u l=0.45u ng=1 m=1
+ ad=0.425p as=0.425p pd=3.18u ps=3.18u

* write switch BL-WBL: same width as the read switch (a matching
* on-resistance for the write path); off in this channel (WREN low), so
* here it only adds its junction and off leakage to BL
XMW BL WREN WBL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u

.ends kv_colsw
