tb_colsw -- kv_colsw block bench: on-resistance, off leakage, charge injection
* Five copies of the cell, each in one condition:
*  XRON : selected (SEL at VDDH), BL held at 0.60 V, 15 uA drawn from DL;
*         Ron = (V(BL) - V(DL)) / 15 uA
*  XOFF : deselected (SEL low, SELB high), DL held at 0.60 V, BL at 0 V
*         (an unselected bit line, no precharge): the current leaving DL
*  XQD  : BL 512 fF and DL 150 fF at 0.60 V, selected; at 2 ns SEL falls
*         and SELB rises together (100 ps edges, 1 kOhm each): the charge
*         arriving on DL's 150 fF, with the dummy working
*  XQN  : as XQD with SELB held low: the dummy never turns on, so this is
*         the switch alone (the dummy's junction and overlaps still load DL)
*  XQL  : as XQD, but SEL and SELB come from a kv_ls (OUT and OUTB) whose
*         input falls at 2 ns: the edges the channel really gives them
* WREN is low throughout and WBL sits at 0 V, as in the channel.

.param vddl=1.2
.param vbl=0.6

VDDH vddh 0 {vdd}

* ---- Ron: gate at VDDH through the select driver's 1 kOhm
RSELR vddh selr 1k
VBLR blr 0 {vbl}
IDLR dlr 0 15u
XRON blr dlr selr 0 0 0 0 kv_colsw

* ---- off leakage: SEL low, SELB high, DL held, BL at 0 V
RSELO 0 selo 1k
RSELBO vddh selbo 1k
VBLO blo 0 0
VDLO dlo 0 {vbl}
XOFF blo dlo selo selbo 0 0 0 kv_colsw

* ---- charge injection: SEL falls, SELB rises, at 2 ns, 100 ps edges
VSEL sel_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
VSELB selb_s 0 pwl(0 0 2n 0 2.1n {vdd})
RSELQ sel_s selq 1k
RSELBQ selb_s selbq 1k
* bit lines: 512 fF, biased to 0.60 V through 10 MOhm (5 us, still over
* the 8 ns run) so that the switch opens from a settled 0.60 V
VBIAS vb 0 {vbl}
RBLD vb bld 10meg
CBLD bld 0 512f
RBLN vb bln 10meg
CBLN bln 0 512f
* data lines: 150 fF each, through 0 V ammeters that count its charge
CDLD dld_c 0 150f
VQD dld dld_c 0
CDLN dln_c 0 150f
VQN dln dln_c 0
XQD bld dld selq selbq 0 0 0 kv_colsw
XQN bln dln selq 0 0 0 0 kv_colsw

* ---- the same, driven by a level shifter as in the channel
VDDL vddl 0 {vddl}
VIN in_s 0 pwl(0 {vddl} 2n {vddl} 2.1n 0)
RIN in_s in 1k
XLS in sell sellb vddl vddh 0 kv_ls
RBLL vb bll 10meg
CBLL bll 0 512f
CDLL dll_c 0 150f
VQL dll dll_c 0
XQL bll dll sell sellb 0 0 0 kv_colsw

.tran 5p 8n

.control
run
meas tran v_bl find v(blr) at=1.5n
meas tran v_dl find v(dlr) at=1.5n
meas tran i_off find i(VDLO) at=1.5n
meas tran qd integ i(VQD) from=1.5n to=7n
meas tran qn integ i(VQN) from=1.5n to=7n
meas tran ql integ i(VQL) from=1.5n to=7n
meas tran vd0 find v(dld) at=1.9n
meas tran vd1 find v(dld) at=7n
meas tran vn0 find v(dln) at=1.9n
meas tran vn1 find v(dln) at=7n
let ron_ohm = (v_bl - v_dl)/15e-6
* current leaving DL into the off switch (VDLO delivers it: i() < 0)
let ileak_pa = -i_off*1e12
let q_dummy_fc = qd*1e15
let q_nodummy_fc = qn*1e15
let q_lsdrv_fc = ql*1e15
let dv_dummy_mv = (vd1 - vd0)*1e3
let dv_nodummy_mv = (vn1 - vn0)*1e3
echo "ron_ohm = $&ron_ohm"
echo "ileak_pa = $&ileak_pa"
echo "q_dummy_fc = $&q_dummy_fc"
echo "q_nodummy_fc = $&q_nodummy_fc"
echo "q_lsdrv_fc = $&q_lsdrv_fc"
echo "dv_dummy_mv = $&dv_dummy_mv"
echo "dv_nodummy_mv = $&dv_nodummy_mv"
.endc

.end
