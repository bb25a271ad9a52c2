# joitrim_ctrl through the kit's OpenROAD flow (ORFS, ihp-sg13g2)

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = joitrim_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/joitrim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/joitrim_ctrl.sdc

# Timing at both ends of the kit
# The kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell views bracket our ss_cold
# and ff_hot corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# The kit's Liberty limits fanout to 8, and that binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks are off the cells' grid (0.48 um across, 0.42 um up).
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without the kit's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
