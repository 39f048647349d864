* kv_colsw -- column switch and write switch (Kavrel read channel)
*
* BL   : the column's bit line (512 fF), held near 0.6 V by the clamp
* DL   : the local data line to the sense amplifier
* SEL  : column select, VDDH levels (kv_ls OUT)
* WREN : write enable, VDDH levels; held low in this channel
* WBL  : the write path's bit-line driver node
*
* The read switch is sized for Ron <= 1 kOhm at every corner with the
* gate at VDDH and BL near 0.6 V (10-20 uA): the worst case is fs_hot
* (VDDH 3.0 V, slow NMOS at 85 C, about 0.9 kOhm); at ss_cold, where the
* 1 kOhm limit is specified, it is about 0.6 kOhm.
* No charge-cancelling dummy: when the first read after standby opens 31
* switches at once, their channel charge goes mostly to their own bit lines
* (512 fF each against a few tens of fF of DL a switch), so a half-size
* dummy on DL took back far more than they left there and lifted DL by
* 0.2-0.3 V, cutting Mcc off until the read was lost. Without it DL dips
* instead, and Mcc, a follower, restores a dip within the equalising time
* (doc/notes/first_read_after_standby.md).

.subckt kv_colsw BL DL SEL WREN WBL VSS

* read switch BL-DL: 2.5 um for Ron 0.9 kOhm at fs_hot (2 um gives
* 1.1 kOhm there); minimum hv length for the least channel charge
XMS BL SEL DL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u

* write switch BL-WBL: same width as the read switch (a matching
* on-resistance for the write path); off in this channel (WREN low), so
* here it only adds its junction and off leakage to BL
XMW BL WREN WBL VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u

.ends kv_colsw
