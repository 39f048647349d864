# kv_bias: the bipolars are npn13G2 diodes, not the kit's pnp

## Failure
A few of every sixty whole-channel runs stopped with "timestep too small",
most often naming `xcore.xbias.xq1:pnpmpa_mod-instance`, at the instant a
timer event (SAEN, EQ) kicked the supply-side mirrors. Changing the
integration method or tolerances moved which runs failed but never cleared
them (doc/notes/metastable_timestep.md).

## Cause
The kit's pnpMPA model modulates its base resistance with IRB = 1e-15 A. At
the bias core's base currents (about 0.4 uA) the modulation runs at its
steep end, and Newton can fail to converge after a kick. Offset sample 2 at
tt failed at 342 ns each time with the kit's model and with a verbatim copy
of it; with the copy less IRB and RBM it ran to the end.

## Fix
The bipolars of kv_bias are diode-connected npn13G2 units (Nx=1, collector
and base on the node, emitter on VSS), self-heating off (0.13 uW a unit, 1.5
mK). Q1 is four units and Q2 thirty-two, each its own instance so that each
carries its own mismatch draw; R3 and R1 were retuned for the npn's VBE
(0.62 V at 27 C, -1.46 mV/K): R3/R1 = 7.6, R4 unchanged. tb_bias after the
change (schematic, 2026-12-20, 1 us ramp): VREF06 0.597-0.604 V over the
five corners, currents 1.85-2.22 uA, start-up injector 1.4-8.2 nA at the
operating point, settling 2.2-4.4 us.

## Open
Nothing here. The unit counts and resistors changed again with N = 30
(doc/notes/kv_bias.md); the whole-channel stops are followed in
doc/notes/metastable_timestep.md.
