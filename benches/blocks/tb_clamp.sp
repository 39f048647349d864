tb_clamp: kv_clamp with kv_ref, kv_dac and the column switches around one read column

.include ../cells/eeprom_cell.spice
.include ../cells/eeprom_column.spice

.param vddl=1.2
.param ierased_ua=10
.param ileak_na=10
.param code=0
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* supplies, ideal bias
vdh vddh 0 {vdd}
vdl vddl 0 {vddl}
vref vref06 0 0.6
ibcl vddh ibcl 2u
ibdac vddh ibdac 1u

* sense core at code, margin at the read level
xcl vddh 0 ibcl vref06 vclamp vclamp dl dlref dlh sain saref kv_clamp
xref vddh 0 sain saref eqhb kv_ref
xdac vddh 0 ibdac sain saref t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b 0 vddh vddh 0 0 vddh kv_dac
vt4 t4 0 {vdd*b4}
vt3 t3 0 {vdd*b3}
vt2 t2 0 {vdd*b2}
vt1 t1 0 {vdd*b1}
vt0 t0 0 {vdd*b0}
vt4b t4b 0 {vdd*(1-b4)}
vt3b t3b 0 {vdd*(1-b3)}
vt2b t2b 0 {vdd*(1-b2)}
vt1b t1b 0 {vdd*(1-b1)}
vt0b t0b 0 {vdd*(1-b0)}

* wire estimates, as in kavrel_core
cwire_sain sain 0 4.4f
cwire_saref saref 0 3.8f
cwire_sain_saref sain saref 3.8f

* column 0 and hold lines
vsel sels 0 pulse(0 {vddl} 1n 100p 100p 19n 40n)
rsel sels sel 1k
xls sel selh selhb vddl vddh 0 kv_ls
xsw bl dl dlh selh selhb 0 0 0 kv_colsw
xcol bl g0 g1 0 0 0 0 0 0 0 eeprom_column ion0={ierased_ua*1u} ion1=1u ileak={ileak_na*1n}
xswx blx dl dlh 0 vddh 0 0 0 kv_colsw m=31
cblx blx 0 {31*512f}
rlkx blx 0 {0.6/(31*ileak_na*1n)}
xswr blref dlref dlh vddh 0 0 0 0 kv_colsw
xcolr blref gref 0 eeprom_column1 ion0=5u ileak={ileak_na*1n}

* rows 0 and 1
vwl wl 0 pulse(0 {vdd} 1n 1.5n 1.5n 17.5n 40n)
vr0 r0 0 pwl(0 1 39n 1 39.1n 0)
vr1 r1 0 pwl(0 0 39n 0 39.1n 1)
xrow0 wl r0 g0 0 eeprom_row
xrow1 wl r1 g1 0 eeprom_row
vrr rr 0 1
xrowr vddh rr gref 0 eeprom_row
* equaliser, released 5-20 ns
veqb eqhb 0 pulse(0 {vdd} 5n 0.2n 0.2n 15n 40n)

.control
set num_threads=1
foreach c 0 31
  alterparam code=$c
  reset
  tran 50p 80n
  let dhd = (v(dlh) - v(dl))*1000
  let dre = (v(saref) - v(sain))*1000
  let dbr = (v(bl) - v(dlh))*1000
  meas tran dlh_dl find dhd at=39n
  meas tran vmin min v(xcol.s8) from=3n to=11n
  meas tran vmax max v(xcol.s8) from=3n to=11n
  meas tran dve find dre at=11n
  meas tran dvp find dre at=51n
  let dvp = -dvp
  meas tran vret find dbr at=25n
  echo "dlh_dl_mv_c$c = $&dlh_dl"
  echo "vbl_erased_min_v_c$c = $&vmin"
  echo "vbl_erased_max_v_c$c = $&vmax"
  echo "dv_erased_mv_c$c = $&dve"
  echo "dv_prog_mv_c$c = $&dvp"
  echo "vbl_return_mv_c$c = $&vret"
end
.endc
.end
