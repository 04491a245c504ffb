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

# Clock tree
# clkbuf_8 on clusters of up to 30 flops, with no dummy loads. The stock tree
# of clkbuf_16 on clusters of about ten, balanced by dummy loads, held 78
# cells and drew 0.63 of the logic's 1.42 mW at tt (doc/attempts/logic_cells.md).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_8 \
                  -sink_clustering_size 30 -sink_clustering_max_diameter 100
