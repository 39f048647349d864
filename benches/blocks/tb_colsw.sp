tb_colsw: kv_colsw on-resistance, off leakage and charge injection

.param vddl=1.2
.param vbl=0.6

VDDH vddh 0 {vdd}

* read switch on-resistance
RSELR vddh selr 1k
VBLR blr 0 {vbl}
IDLR dlr 0 15u
RSELRB 0 selrb 1k
VDLHR dlhr 0 {vbl}
XRON blr dlr dlhr selr selrb 0 0 0 kv_colsw

* off leakage
RSELO 0 selo 1k
VBLO blo 0 0
VDLO dlo 0 {vbl}
RSELOB 0 selob 1k
VDLHO dlho 0 {vbl}
XOFF blo dlo dlho selo selob 0 0 0 kv_colsw

* charge injection through kv_ls
* bit line held weakly
VBIAS vb 0 {vbl}
VDDL vddl 0 {vddl}
VIN in_s 0 pwl(0 {vddl} 2n {vddl} 2.1n 0)
RIN in_s in 1k
XLS in sell sellb vddl vddh 0 kv_ls
RBLL vb bll 10meg
CBLL bll 0 512f
CDLL dll_c 0 150f
VQL dll dll_c 0
VDLHQ dlhq 0 {vbl}
XQL bll dll dlhq sell sellb 0 0 0 kv_colsw

.tran 5p 8n

.control
run
meas tran v_bl find v(blr) at=1.5n
meas tran v_dl find v(dlr) at=1.5n
meas tran i_off find i(VDLO) at=1.5n
meas tran ql integ i(VQL) from=1.5n to=7n
let ron_ohm = (v_bl - v_dl)/15e-6
* current leaving dl
let ileak_pa = -i_off*1e12
let q_lsdrv_fc = ql*1e15
echo "ron_ohm = $&ron_ohm"
echo "ileak_pa = $&ileak_pa"
echo "q_lsdrv_fc = $&q_lsdrv_fc"
.endc

.end
