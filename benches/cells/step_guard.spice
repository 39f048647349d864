* step_guard: a zero-volt source whose corners are breakpoints every 0.2 ns
* from 9.8 to 14.4 ns after each CLK rise (the benches' CLK rises at 10 ns
* and every 40 ns after), the window in which SAEN rises at every corner
* and crossing (10.0-13.6 ns after STB) and the sense latch, the SR latch,
* DOUT's buffer and the bench's DOUT flip-flop decide. After a breakpoint
* ngspice steps a tenth of the distance to the next one and then at most
* doubles its step, so steps there stay under about 0.1 ns, against the
* benches' 0.2 ns elsewhere: a step that spans the latch's decision can
* leave Newton without a solution (doc/notes/metastable_timestep.md).
* Bench only, not part of the IP; it loads no node.
vstep_guard step_guard 0 pwl(0 0 9.8n 0 10.0n 0 10.2n 0 10.4n 0 10.6n 0 10.8n 0
+ 11.0n 0 11.2n 0 11.4n 0 11.6n 0 11.8n 0 12.0n 0 12.2n 0 12.4n 0 12.6n 0 12.8n 0
+ 13.0n 0 13.2n 0 13.4n 0 13.6n 0 13.8n 0 14.0n 0 14.2n 0 14.4n 0 40n 0) r=0 td=10n
