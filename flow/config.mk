FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_decoder
export DESIGN_NICKNAME = trim_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/trim_decoder.sv
export SDC_FILE = $(FLOW_DIR)trim_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries enclose the vddd range
# and the macro's -40 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A 50 um core fails power-grid insertion, because the TopMetal1 straps find no room.
export DIE_AREA = 0 0 105 105
export CORE_AREA = 17.5 17.5 87.5 87.5
