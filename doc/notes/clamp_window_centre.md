# The replica's current sets where the clamp window sits

## Failure
The clamp bench (benches/clamp.sp, schematic, no mismatch) with the replica
leg at bleed + erased cell (16 uA) gave the erased line 0.612-0.657 V at
ff_hot and 0.594-0.633 V at ss_cold: 3 mV under the 0.66 V limit at ff_hot,
where VREF06's own spread over mismatch (sigma near 10 mV) moves the line
one for one.

## Cause
The replica set the line's settled erased level at VREF06, and the window's
start, near the line's idle level (the bleed alone through Mcc), lay 35-45
mV above it: the window was not centred on 0.60 V but on about 0.625 V.

## Fix
The replica carries bleed + 4 uA (10 uA): the settled erased level lies
about 20 mV under VREF06 and the idle level about 25 mV over it. Clamp bench
over the five corners: 0.571-0.628 V, 31 mV left at the bottom (fs_hot) and
32 mV at the top (ff_hot); read bench 0.572-0.628 V.

## Open
Nothing.
