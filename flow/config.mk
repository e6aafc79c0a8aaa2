export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(RTL_DIR)/control.sv $(RTL_DIR)/ctrl_phase.sv $(RTL_DIR)/ctrl_frame.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)control.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# phase cells
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep_phase.tcl

# clock tree
# Only the clk net gets a tree. The clock net of the phase cells is kept as it is, and the tree builder
# stops with ODB-0372 when it finds that net on its own. Timing repair runs after the clock buffer is
# marked again.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
export PRE_CTS_TCL = $(FLOW_DIR)cts_release.tcl
export POST_CTS_TCL = $(FLOW_DIR)cts_repair.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# phase edges and slack of each corner on the routed design, into 6_phase_edges.rpt
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)phase_edges.tcl
