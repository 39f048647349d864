# The logic drew more than half as much current as the analog channel

## Failure
The logic (rtl/kv_ctrl.sv) routed by flow/run.sh drew 53.3 uA at typical
(1.2 V, 25 C, 25 MHz), with the activity of the logic bench's 32-read burst
simulated on the routed netlist; 54.8 uA with OpenSTA's default activities.
The channel's analog part draws 91.5 uA (pattern bench), the two together
are held to 200 uA, and the logic's own row to 100 uA. The clock network took
55 % of the logic's power, the flip-flops and latches 42 %.

## Cause
- Every register saw every CLK edge. The mode, cycle and READY registers
  stop changing once the logic is in run mode, and the trim code and HALF
  change only in the five trials or under TRIM_LD, yet each of their 13
  flip-flops (yosys re-encoded the mode in three) drew about 1.6 uW from CLK
  alone.
- The stock clock-tree step gave CLK two trees (registers and clock gates)
  balanced against each other with delay buffers, and a tree of three
  buffers to each net that CLK reaches through the strobe and select gates,
  though those nets end at ports. With the registers gated (below) it built
  trees on the gated clocks too and balanced them with 18 delay buffers: the
  clock network was then 77 % of the power, and the current fell only to
  49.1 uA.

## Fix
- RTL: mode, cycle count and READY are one 4-bit sequence (0 reset, 1-7
  the calibration cycle, 8 run; READY is its top bit), 10 flip-flops in all.
  Its clock, and the trim registers' falling edge, pass through latch clock
  gates written as the strobes' are: the sequence's stops at run, the trim
  registers' passes only in trials and under TRIM_LD. In run mode CLK
  reaches only the latches. The gates open in reset, so that a reset that
  began with no edge of RST_N still clears the registers at the first clock
  edge (Icarus, and the cosimulation in ngspice); the address latch has no
  reset, so that a reset in a read's CLK-high half cannot move the select
  to column 0 on its way down (on the routed netlist of the earlier logic,
  zero delay, the logic bench's model saw two bit lines on DL at once
  there: a reset 8 ns into a read of column 17).
  Random stimulus for 200,000 cycles, resets at either clock phase, gave the
  same outputs as the earlier logic at every sample but those where the
  earlier one was still unknown after power-up (the new one is known
  sooner).
- Flow: CTS_ARGS builds a tree on CLK alone (-clk_nets CLK), with no
  latency balancing and no dummy loads (-no_insertion_delay,
  -dont_use_dummy_load). With -clk_nets alone the current was 26.8 uA.

| run | flip-flops | latches | buf_4 and buf_8 cells | current |
|---|---|---|---|---|
| earlier logic, stock clock tree | 13 | 7 | 44 | 53.3 uA |
| gated logic, stock clock tree | 10 | 9 | 61 | 49.1 uA |
| gated logic, tree on CLK alone, no balancing | 10 | 9 | 3 | 22.2 uA |

The last row is build/runs/flow1 (`signoff sim signoff/kavrel.toml flow
--corner tt --out build/runs/flow1`, 2026-12-21): slack 0.26 ns (slow) and
0.11 ns (fast), no violations, 22.24 uA. Of its power, 55 % is the clock
network (three buffers, the gates and the strobes), 35 % the nine latches
(the address and the gates), 10 % the rest.

## Open
- The activity comes from a zero-delay simulation of the routed netlist
  (Icarus cannot read the kit cells' specify blocks), so glitches are not
  counted. A VCD of the RTL names only the ports in the netlist: it
  annotated 60 of 615 pins and read 27.3 uA.
- The burst reads columns 0-3 only; a burst across all 32 columns moves
  more of the select decoder.
- The plan's current budget set 20 uA for the logic; 22.2 uA is 2.2 over
  (pending: logic_budget). A tree of buf_1 (CTS_BUF_LIST = sg13g2_buf_1,
  a trial run of flow/run.sh, 2026-12-21) kept its three buf_4 and drew
  22.1 uA.
