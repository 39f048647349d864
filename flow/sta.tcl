# the routed kv_ctrl at one corner: KV_CORNER slow or fast (slack at CLK's 50, 45 and 55 % duty),
# typ with KV_VCD and KV_SCOPE (power); KV_NETLIST writes the netlist
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  results/ihp-sg13g2/kv_ctrl/base
set corner   $::env(KV_CORNER)
set libs {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ  sg13g2_stdcell_typ_1p20V_25C.lib
}

read_liberty $platform/lib/[dict get $libs $corner]
read_db $results/5_route.odb
read_sdc $results/5_route.sdc
if {[info exists ::env(KV_NETLIST)] && $::env(KV_NETLIST) ne ""} {
  write_verilog -remove_cells {sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8} $::env(KV_NETLIST)
}
# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics: the platform's rcx rules
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/5_route_$corner.spef
read_spef $results/5_route_$corner.spef
set_propagated_clock [all_clocks]

# setup slack over every path; a latch that borrows shows 0 at its input, and
# the paths from it carry the borrowed time
proc setup_slack {} {
  set setup 1e30
  set borrowing {}
  foreach end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    set slack [expr {[$end slack] * 1e9}]
    if {[$end is_latch_check] && $slack == 0.0} {
      lappend borrowing [get_full_name [$end pin]]
    } else {
      set setup [expr {min($setup, $slack)}]
    }
  }
  puts "latch inputs that borrow: [llength $borrowing] $borrowing"
  return $setup
}

# the worst setup path from DOUT into the trim code's registers: {slack_ns endpoint}
proc dout_trim_slack {} {
  set worst {1e30 none}
  foreach path [find_timing_paths -from [get_ports DOUT] -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    set pin [get_full_name [$path pin]]
    set slack [expr {[$path slack] * 1e9}]
    if {[string match {TRIM\[*} $pin] && $slack < [lindex $worst 0]} {
      set worst [list $slack $pin]
    }
  }
  if {[lindex $worst 1] eq "none"} {
    error "no timed path from DOUT to a TRIM register"
  }
  return $worst
}

# the worst setup path from MODE into the margin registers, which must take
# it on CLK's fall: {slack_ns endpoint}. The clock gate's latch, open while
# CLK is high, borrows and is timed by setup_slack.
proc mode_slack {} {
  set worst {1e30 none}
  foreach path [find_timing_paths -from [get_ports {MODE[*]}] -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    if {[$path is_latch_check]} {
      continue
    }
    set pin [get_full_name [$path pin]]
    if {[[$path target_clk_edge] transition] ne "v"} {
      error "MODE reaches $pin, which is not clocked on CLK's fall"
    }
    set slack [expr {[$path slack] * 1e9}]
    if {$slack < [lindex $worst 0]} {
      set worst [list $slack $pin]
    }
  }
  if {[lindex $worst 1] eq "none"} {
    error "no timed path from MODE to a register on CLK's fall"
  }
  return $worst
}

if {$corner ne "typ"} {
  # CLK as routed (50 %), then the datasheet's ends of its duty cycle. A clock
  # defined again under its own name keeps the port delays and its transition
  # (at 50 % it times exactly as the routed sdc does).
  set period [get_property [get_clocks CLK] period]
  foreach duty {50 45 55} {
    set tag $corner
    if {$duty != 50} {
      set tag ${corner}_duty$duty
      create_clock -name CLK -period $period -waveform [list 0 [expr {$period * $duty / 100.0}]] [get_ports CLK]
      set_propagated_clock [all_clocks]
    }
    set setup [setup_slack]
    set hold [worst_slack -min]
    if {$setup > 1e20 || $hold > 1e20} {
      error "no constrained path at $corner: the sdc has no clock"
    }
    lassign [dout_trim_slack] dout_slack dout_end
    lassign [mode_slack] mode_slack mode_end
    report_checks -path_delay max -format full_clock_expanded -digits 3 > reports_sta_${tag}_setup.txt
    report_checks -path_delay min -format full_clock_expanded -digits 3 > reports_sta_${tag}_hold.txt
    puts "dout_trim_path_${corner}_duty$duty: DOUT to $dout_end"
    puts [format "dout_trim_slack_${corner}_duty${duty}_ns = %.4f" $dout_slack]
    puts "mode_path_${corner}_duty$duty: MODE to $mode_end on CLK's fall"
    puts [format "mode_slack_${corner}_duty${duty}_ns = %.4f" $mode_slack]
    puts [format "setup_slack_${tag}_ns = %.4f" $setup]
    puts [format "hold_slack_${tag}_ns = %.4f" $hold]
    puts [format "slack_${tag}_ns = %.4f" [expr {min($setup, $hold)}]]
  }
} else {
  read_vcd -scope $::env(KV_SCOPE) $::env(KV_VCD)
  report_activity_annotation
  report_power -digits 6 > reports_power_typ.txt
  # internal, switching, leakage, total (W)
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "logic_power_uw = %.4f" [expr {$total * 1e6}]]
  puts [format "logic_iavg_ua = %.4f" [expr {$total / 1.2 * 1e6}]]
}
