# A kit cell multiplied by m is used by one leaf only

## Failure
The first whole-channel run stopped before any analysis with "Mismatch: 0
formal but 1 actual params" on the kit buffer inside `kv_col` (`sg13g2_buf_2
m={cols}`), the slice that a bench uses for the 31 columns it never
addresses.

## Cause
The netlist that the sign-off tool assembles for a bench carries each leaf's
kit cells with it, so a kit cell used by two leaves (and by the top) is
defined twice; ngspice warns "redefinition of .subckt ... ignored". On a
subcircuit defined twice, ngspice no longer takes `m` as the multiplier and
passes it as a parameter, which the kit cell does not have. A small deck
with one definition accepts the same `m`; adding a second, identical
definition reproduces the error.

## Fix
`sg13g2_buf_2` is used only by `kavrel.spice`: `kv_sa` drives DOUT with
`sg13g2_buf_4` (also the better size for its load). A leaf that needs a kit
buffer takes another drive strength than the one `kv_col` multiplies.

## Open
Nothing.
