# Emrip controller on sg13g2_stdcell

export DESIGN_NAME     = emrip_controller
export DESIGN_NICKNAME = emrip_controller
export PLATFORM        = ihp-sg13g2

export FLOW_DIR      := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/emrip_controller.sv $(FLOW_DIR)/../rtl/emrip_phase_select.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Time the slow and fast corners, and repair both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Leave 20 um between core and die, where the power ring goes
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# The platform's tracks miss the cell grid, so lay them on it
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
