# kv_ctrl: one clock, CLK at 25 MHz (ns, pF)
current_design kv_ctrl

set clk_period 40.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_transition 0.5 [get_clocks CLK]

# inputs: RST_N, RD, A, TRIM_LD and TRIM_IN settle 8 ns after CLK rises;
# DOUT is valid 17 ns after it (the timer's window), sampled at CLK's fall
set ctrl_inputs [get_ports {RST_N RD A[*] TRIM_LD TRIM_IN[*]}]
set_input_delay -clock CLK -max 8.0 $ctrl_inputs
set_input_delay -clock CLK -min 1.0 $ctrl_inputs
# MODE comes from the host's rise-clocked registers as RD does, but the margin
# registers take it at CLK's fall: delays from the rise make its setup a
# half-cycle path to the fall, which sta.tcl reports by name
set_input_delay -clock CLK -max 8.0 [get_ports {MODE[*]}]
set_input_delay -clock CLK -min 1.0 [get_ports {MODE[*]}]
set_input_delay -clock CLK -max 17.0 [get_ports DOUT]
set_input_delay -clock CLK -min 1.0 [get_ports DOUT]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_input_transition 0.5 [get_ports CLK]

# outputs: level shifters, switch gates and the timer, within 4 ns
set_output_delay -clock CLK -max 4.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
