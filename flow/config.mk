# Calibration logic in the stock flow

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_fsm.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export TNS_END_PERCENT = 100

# Repair both corners that the timing runs judge
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's own tracks miss the cell grid, which slows routing
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
