* Bench model of the NVM array around the read channel (bench only, not
* part of the IP).
*
* A cell loads its bit line with 1 fF and, while its row is selected and
* the row's select line is high, draws from the bit line
*     I = Ion * tanh(V(BL) / 0.6 V) / tanh(1)
* so Ion flows at 0.6 V and less at a lower bit-line voltage: the clamp
* level matters. Ion = 10 uA erased, 1 uA programmed, 5 uA reference.
*
* The two factors of I are computed once and shared, since evaluating a
* tanh in each of 1,536 behavioural sources cost about 10 s of CPU per
* simulated cycle (the benches tie VSS to ground: the voltages are taken
* from ground):
* - eeprom_seg: F = tanh(V(BL)/0.6)/tanh(1) for one wire segment of a bit
*   line; every cell on the segment sits at that voltage.
* - eeprom_row: G = select factor of one row. The row's select line WL
*   (driven by a kv_wldrv copy, the array's row driver) turns the cell's
*   gate on between 1.1 and 1.9 V; RSEL (0 or 1 V, a bench source) is the
*   array's static row-address decode, so only the addressed row's cells
*   conduct, and rows that a bench never addresses have G = 0.
* - eeprom_cell: 1 fF and I = Ion * V(F) * V(G), one instance a cell.
* - eeprom_cell_ctl: the same with Ion = V(ION) x 1 uA/V, for a search of
*   the cell current at which a read flips.
* - eeprom_cell_off: a cell on a row that no bench selects. Its G is 0 for
*   the whole run, so its current is exactly 0, and only its 1 fF is
*   written: an evaluated zero cost 2 us of CPU a cell and Newton iteration,
*   half of a whole-channel run (doc/cpu.rst).
* F and G are voltages on their own nodes (1 V = a factor of 1).

.subckt eeprom_seg BL F VSS
bf F VSS v = tanh(v(BL) / 0.6) / tanh(1)
.ends eeprom_seg

.subckt eeprom_row WL RSEL G VSS
bg G VSS v = v(RSEL) * 0.5 * (1 + tanh((v(WL) - 1.5) / 0.2))
.ends eeprom_row

.subckt eeprom_cell BL F G VSS ion=10u
cbl BL VSS 1f
bcell BL VSS i = {ion} * v(F) * v(G)
.ends eeprom_cell

.subckt eeprom_cell_ctl BL F G ION VSS
cbl BL VSS 1f
bcell BL VSS i = 1e-6 * v(ION) * v(F) * v(G)
.ends eeprom_cell_ctl

.subckt eeprom_cell_off BL VSS
cbl BL VSS 1f
.ends eeprom_cell_off

* row_line: one row's select line, driven at WL by a kv_wldrv, seen by its
* cells at FAR: 512 fF of select gates and wire on a Metal2-strapped line of
* about 1 kOhm, in 8 pi segments (the array's row; bench only)
.subckt row_line WL FAR VSS
c0 WL VSS 32f
r1 WL w1 125
c1 w1 VSS 64f
r2 w1 w2 125
c2 w2 VSS 64f
r3 w2 w3 125
c3 w3 VSS 64f
r4 w3 w4 125
c4 w4 VSS 64f
r5 w4 w5 125
c5 w5 VSS 64f
r6 w5 w6 125
c6 w6 VSS 64f
r7 w6 w7 125
c7 w7 VSS 64f
r8 w7 FAR 125
c8 FAR VSS 32f
.ends row_line
