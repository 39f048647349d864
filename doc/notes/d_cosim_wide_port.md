# The logic's co-simulation ports are at most 32 bits wide

## Failure
The first deck with kv_ctrl in ngspice's d_cosim (Icarus) ran at 100 % CPU
for ten minutes without advancing.

## Cause
The wrapper had one output port of 45 bits. ngspice's Icarus shim hangs on
any port wider than 32 bits: a test module with one output port of 32 bits
ran, one of 33 bits hung.

## Fix
rtl/kv_ctrl_cosim.sv splits the outputs into a 32-bit and a 13-bit port. The
d_cosim instance still has one input and one output vector; d_cosim maps the
vector's bits onto the module's ports in order.

## Open
Nothing.
