# mixer_control through the stock flow on ihp-sg13g2

MIXER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = mixer_control
export DESIGN_NICKNAME = mixer_control
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MIXER_ROOT)/rtl/mixer_control.sv \
                            $(MIXER_ROOT)/rtl/mixer_cal.sv \
                            $(MIXER_ROOT)/rtl/lo_select.sv
export SDC_FILE           = $(MIXER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring needs a core of about 100 um, so the die is larger than the logic alone would need.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.5

# Clock tree
# Liberty limits fanout to 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Fill
# Decap cells break rule M1.b, so we fill with plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routing
export MAKE_TRACKS   = $(MIXER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MIXER_ROOT)/flow/fastroute.tcl
