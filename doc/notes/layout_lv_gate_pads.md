# kv_sa layout: short lv gates on separate diffusions, their pads 0.26 um off

## Failure
kv_sa's latch: lv devices at l = 0.13 um with a contact on each gate
(`conn_gates 0`; the StrongARM pair, P5/P6): M1.b, neighbouring gate pads
0.08 um apart. The output clamp (lv NMOS, w = 0.3 um, l = 0.5 um): M1.b,
0.177 um across the corner between a gate pad and a diffusion contact, and
M1.d (0.063 um^2) on its contacts.

## Cause
A gate pad with its Via1 is 0.43 um wide, and fingers that share diffusions
are 0.51 um apart at l = 0.13 um. The clamp's pads sit at the generator's
`gate_to_polycont` of 0.22 um, and its 0.3 um diffusions get contacts of
0.30 x 0.21 um.

## Fix
The pair and P5/P6 are drawn on separate diffusions (`doverlap 0`, pads 1.04
um apart); the clamp and the latch's PMOS get `gate_to_polycont 0.26` (a
generator parameter, passed like w and l); the clamp's contacts get Metal1
patches of 0.30 x 0.35 um. KLayout DRC: zero errors.

## Open
Nothing.
