export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners: repaired at both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# a few dozen cells; the core is as wide as the stock grid's top-metal straps need (pitch 75.6)
export DIE_AREA = 0 0 130 130
export CORE_AREA = 25 25 105 105
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid; less global routing resource per layer
export MAKE_TRACKS = $(CTRL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_ROOT)/flow/fastroute.tcl

# fill without decap
export USE_FILL = 0
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(CTRL_ROOT)/flow/slack.tcl
