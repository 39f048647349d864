# Extracted kv_sa: ON and OP run short and apart, or small reads after large ones go wrong

## Failure
The first kv_sa layout, with tb_sa's deck run alone (ngspice -b) on the extracted
netlist at tt (the deck of benches/blocks/tb_sa.sp, which kavrel.toml then
ran on the schematic): 4 wrong decisions of 17, all 20 mV reads right after
a 1 V read of the other sign; SAEN to DOUT 0.90 ns. The schematic: none,
0.425 ns.

## Cause
The wiring of the preamplifier's outputs: ON and OP 16.5 fF each, 9.5 fF of
it between them (side by side Metal3 tracks at two levels, Metal4 joins 17
um long), against the schematic's 2 fF estimates; the latch's XA and XB 17
fF each. Netlist experiments: with the ON-OP capacitance alone removed, no
wrong decision.

## Fix
A first pass put ON and OP in one channel, 1.6 um apart, over the short
loads, clamp and latch pair, and joined the diodes gate to drain in Metal1:
ON 6.9 fF, OP 7.2 fF, 2.35 fF between them; D1 6.6 fF, D2 5.6 fF; XA 8.7 fF,
XB 8.5 fF, 2.35 fF between them. `signoff sim signoff/kavrel.toml tb_sa
--corner C` on it (extracted), wrong decisions and SAEN to DOUT: tt 0, 0.77
ns; ss_cold 0, 1.08 ns; ff_hot 0, 0.62 ns; sf_cold 0, 0.76 ns; fs_hot 2
(reads 7 and 13, +20 mV after -1 V), 0.77 ns. At SAEN the preamplifier's
outputs on reads 7 and 13 at fs_hot were 25 and 22 mV the wrong way round
(schematic: 54 mV the right way).

The layout now (layout/kv_sa.tcl):
- The hv PMOS loads sit 7.1 um up instead of 13.2 um, as two equal devices
  (P1 P3 P3 and P2 P4 P4): P1's drain over the input pair's last drain, P3's
  straight over the diode loads' drain and P4's over the cross-coupled
  loads' (drawn with MX2 first), joined by Metal2 alone.
- OP is one Metal3 track across the loads', clamp's and latch pair's own
  diffusions and gate pads (via stacks, no stubs); ON runs 1.8 um above it
  with D1 and D2 beyond; MX2's gate reaches ON in Metal4 over OP. TAIL, D1
  and D2 cross the input pair on its own diffusions. No Metal2 on the
  diffusions but where a stub leaves; no Metal4 join in the preamplifier.
- The latch's PMOS row sits 6.3 um up instead of 13.2 um; XA and XB are one
  track each between the rows, reached from N3's and N4's drains and P5's
  and P6's gates by Metal4 stacks; the SR latch's and driver's nets run
  below the row. Area 1166 to 699 um2.

Extracted wiring, before and after: ON 6.9 and 4.9 fF, OP 7.2 and 4.6 fF,
between them 2.35 and 1.17 fF; D1 6.6 and 4.3 fF, D2 5.6 and 4.0 fF; XA 8.7
and 5.4 fF, XB 8.5 and 5.5 fF, between them 2.35 and 1.39 fF. tb_sa on the
extracted kv_sa, same command: no wrong decision at the five corners; SAEN
to DOUT tt 0.56 ns, ss_cold 0.775 ns, ff_hot 0.435 ns, sf_cold 0.645 ns,
fs_hot 0.53 ns (schematic 0.35 to 0.60 ns); preamp gain unchanged (7.22 to
8.73). Output difference at SAEN on the 20 mV reads after a large one (reads
5, 7, 13, 15), right way round: fs_hot 25 mV or more, ff_hot 39 mV, tt 45
mV, ss_cold 55 mV, sf_cold 67 mV. `signoff run signoff/kv_sa.toml`: SIGNOFF
PASS.

## Open
fs_hot keeps the least margin, 25 mV at SAEN on read 7 against the
schematic's 54 mV; of the 1.17 fF left between ON and OP about 0.3 fF lies
inside the clamp, the cross-coupled loads and the latch pair. tb_sa's SAEN
to DOUT covers only the reads on which DOUT changes: reads 0, 6, 14 and 16
were checked apart on XA and XB (the latch decided right within 195 to 325
ps of SAEN at the five corners). The deck run alone at ss, 85 C, 3.3 V and
1.2 V (crossing C2 of doc/crossings.rst, outside the five corners) decides
reads 7 and 13 right with 11 and 13 mV at SAEN. Mismatch was not run on the
extracted netlist. The channel's signal at SAEN is 150 mV or more.
