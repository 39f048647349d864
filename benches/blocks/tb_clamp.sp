tb_clamp: clamp, reference branch and one column, one erased and one programmed read
* Block bench of kv_clamp with kv_ref, kv_colsw and kv_dac around it, on
* bench cells. IB and VREF06 come from ideal sources here (the bias block
* is simulated with it in the channel's benches). One erased read at 0-40 ns,
* one programmed read at 40-80 ns; the row line and EQ are bench pulses.
.include ../cells/eeprom_cell.spice
.include ../cells/eeprom_column.spice
.param vddl=1.2
.param ierased=10u

vh vddh 0 {vdd}
vref vref06 0 0.6
ibcl vddh ibcl 2u
ibdac vddh ibdac 1u

xcl vddh 0 ibcl vref06 vclamp vclamp dl dlref sain saref kv_clamp
xref vddh 0 sain saref eq eqb kv_ref
* DAC at code 16 (T4 high) with HALF off
xdac vddh 0 ibdac dl dlref vddh 0 0 0 0 0 vddh vddh vddh vddh 0 vddh kv_dac

* selected column and its bit line: row 0 erased, row 1 programmed
xsw bl dl vddh 0 0 0 kv_colsw
xcol bl g0 g1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eeprom_column ion0={ierased} ion1=1u
* reference column: its reference cell on row 0, always selected
xswr blref dlref vddh 0 0 0 kv_colsw
xcolr blref gref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eeprom_column ion0=5u
* row select lines: bench pulses with 1.5 ns edges, decoded rows
vwl wl 0 pulse(0 {vdd} 1.5n 1.5n 1.5n 17n 40n)
vr0 r0 0 pwl(0 1 39n 1 39.1n 0)
vr1 r1 0 pwl(0 0 39n 0 39.1n 1)
xrow0 wl r0 g0 0 eeprom_row
xrow1 wl r1 g1 0 eeprom_row
vwlr wlr 0 {vdd}
vrr rr 0 1
xrowr wlr rr gref 0 eeprom_row
* equaliser: on in the idle half, released 4 ns after the strobe
veq eq 0 pulse({vdd} 0 4n 0.2n 0.2n 16n 40n)
veqb eqb 0 pulse(0 {vdd} 4n 0.2n 0.2n 16n 40n)

.tran 50p 80n
.meas tran vbl_idle_v find v(xcol.s8) at=1n
.meas tran vbl_erased_min_v min v(xcol.s8) from=4n to=11n
.meas tran vbl_erased_max_v max v(xcol.s8) from=4n to=11n
.meas tran vbl_prog_max_v max v(xcol.s8) from=44n to=51n
.meas tran vclamp_v find v(vclamp) at=1n
.meas tran saref_v find v(saref) at=1n
.meas tran dv_erased_mv find par('(v(saref)-v(sain))*1000') at=11n
.meas tran dv_prog_mv find par('(v(sain)-v(saref))*1000') at=51n
.meas tran sain_min_v min v(sain) from=4n to=11n
.end
