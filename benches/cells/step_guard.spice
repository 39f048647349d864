* step guard: breakpoints every 0.2 ns from 9.8 to 14.4 ns after each CLK rise, where the latches decide
vstep_guard step_guard 0 pwl(0 0 9.8n 0 10.0n 0 10.2n 0 10.4n 0 10.6n 0 10.8n 0
+ 11.0n 0 11.2n 0 11.4n 0 11.6n 0 11.8n 0 12.0n 0 12.2n 0 12.4n 0 12.6n 0 12.8n 0
+ 13.0n 0 13.2n 0 13.4n 0 13.6n 0 13.8n 0 14.0n 0 14.2n 0 14.4n 0 40n 0) r=0 td=10n  $ zero volts, no load; steps there stay under about 0.1 ns

* bench only
* a step across the decision can stop a run (doc/notes/metastable_timestep.md)
