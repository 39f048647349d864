# kv_ctrl through the kit's stock ORFS flow; make runs in build/flow
export DESIGN_NAME      = kv_ctrl
export PLATFORM         = ihp-sg13g2
export VERILOG_FILES    = ../../rtl/kv_ctrl.sv
export SDC_FILE         = ../../flow/kv_ctrl.sdc
export DIE_AREA         = 0 0 160 160
export CORE_AREA        = 20 20 140 140
export PLACE_DENSITY    = 0.60
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN = 0.1
# a tree on CLK alone, clusters of 8 (the liberty fanout limit), no latency balancing:
# the stock run put 18 delay buffers and a tree on each strobe and select gate (doc/notes/logic_current.md)
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 -repair_clock_nets \
                  -clk_nets CLK -no_insertion_delay -dont_use_dummy_load
# routing tracks on the cells' grid, and fastroute's layer adjustment
export MAKE_TRACKS      = ../../flow/make_tracks.tcl
export FASTROUTE_TCL    = ../../flow/fastroute.tcl
