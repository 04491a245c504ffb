# troughtrack_logic on sky130hd
export DESIGN_NAME     = troughtrack_logic
export DESIGN_NICKNAME = troughtrack
export PLATFORM        = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc

# Corners
# The kit has no Liberty at 1.71 V and 125 C or at 1.89 V and -40 C. The
# slow view at 1.60 V and 100 C is slower than ss_hot, and the fast view at
# 1.95 V and -40 C faster than ff_cold, so both bound the analog corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
