# sb_trim_reg on the stock ihp-sg13g2 platform

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sb_trim_reg
export DESIGN_NICKNAME = sb_trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/sb_trim_reg.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# nine registers; the die is set by the power ring and the 75.6 um TopMetal stripe pitch
export DIE_AREA = 0 0 130 130
export CORE_AREA = 20 20 110 110
export PLACE_DENSITY = 0.6

# repair and time at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
