# ngspice runs one thread a run

## Failure
The first 210 ns of the read bench at tt took 59.6 s of wall time and 107.8
s of CPU: ngspice used two threads, so the CPU figures of doc/cpu.rst, taken
from wall times, were about 1.8 times too low.

## Cause
No deck set num_threads; ngspice's default shares the device evaluation over
the cores it finds.

## Fix
signoff/kavrel.toml's [spice] options carry num_threads=1. The same 210 ns:
75.7 s wall, 74.1 s CPU at 0.1 ns steps; 62.8 s wall, 62.0 s CPU at 0.2 ns
steps, which the whole-channel benches now use.

## Open
Nothing.
