# Extracted kv_sa: wrong small decisions after a large read

**Failure.** The first kv_sa layout, with tb_sa's deck run by hand on the
extracted netlist at tt (the deck of benches/blocks/tb_sa.sp, which
kavrel.toml still runs on the schematic): 4 wrong decisions of 17, all
20 mV reads right after a 1 V read of the other sign; SAEN to DOUT
0.90 ns. The schematic: none, 0.425 ns.

**Cause.** The wiring of the preamplifier's outputs: ON and OP 16.5 fF
each, 9.5 fF of it between them (side by side Metal3 tracks at two levels,
Metal4 joins 17 um long), against the schematic's 2 fF estimates; the
latch's XA and XB 17 fF each. Netlist experiments: with the ON-OP
capacitance alone removed, no wrong decision.

**Fix.** ON and OP in one channel, 1.6 um apart, over the short loads,
clamp and latch pair; the diode loads and the clamp's diodes joined gate
to drain in Metal1 (local gate tracks only); the latch's NMOS turned with
their gates towards the preamplifier's outputs; the pair's gates joined
beside it. Extracted: ON 6.9 fF, OP 7.2 fF, 2.3 fF between them; XA and
XB 8.7 and 8.5 fF. tb_sa's deck on it: no wrong decision at tt, ss_cold,
ff_hot and sf_cold; SAEN to DOUT 0.65-0.82 ns.

**Open.** fs_hot: 2 wrong decisions (reads 7 and 13, +20 mV after
-1 V); the schematic makes none. Halving either the ON-OP capacitance or
the wiring of D1 and D2 (6.6 and 5.6 fF) clears them in netlist
experiments; that needs the PMOS loads straight over the pair and the
loads. The channel's signal at SAEN is 150 mV or more.
