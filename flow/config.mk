export DESIGN_NAME = sialdo_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SIALDO_ROOT)/rtl/sialdo_ctrl.sv
export SDC_FILE = $(SIALDO_ROOT)/flow/sialdo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.15

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SIALDO_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(SIALDO_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(SIALDO_ROOT)/flow/corner_slack.tcl
