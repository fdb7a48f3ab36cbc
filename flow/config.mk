# Conversion control through the stock flow, sky130hd. flow/run_flow.py sets PESTAC_ROOT and WORK_HOME.

export DESIGN_NAME = pestac_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PESTAC_ROOT)/rtl/pestac_ctrl.sv $(PESTAC_ROOT)/rtl/pestac_delay.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PESTAC_ROOT)/flow/constraint.sdc

# Slow and fast corners
# They bracket the 1.7 to 1.9 V supply and the -20 to 85 C range.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Delay lines and CHARGE flip-flops
export SYNTH_CANONICALIZE_TCL = $(PESTAC_ROOT)/flow/delay_cell.tcl
export POST_SYNTH_TCL = $(PESTAC_ROOT)/flow/keep.tcl
export PRE_PDN_TCL = $(PESTAC_ROOT)/flow/unkeep.tcl
export POST_PDN_TCL = $(PESTAC_ROOT)/flow/keep.tcl

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
# Pins on the left and right edges land on met3 next to the power rails' via stacks, where the detailed router
# was left with spacing errors it could not always clear. All pins go on the top and bottom edges on met2.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT = 100

# Repair after the tree
# The SDC is read again once the clock tree exists, so repair sees propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export PESTAC_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PESTAC_ROOT)/flow/post_cts.tcl

# Only CLK gets a tree. EVENT and STOP reach their flip-flops through the kept delay lines.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# Per-corner slack of the routed design
export POST_FINAL_REPORT_TCL = $(PESTAC_ROOT)/flow/corner_slack.tcl

# KLayout's DRC runs on one thread, from a run-time copy of the kit's deck (flow/run_flow.py).
export KLAYOUT_DRC_FILE = $(WORK_HOME)/drc/sky130hd.lydrc
