# cocotb tests of the reference-rate logic on Icarus Verilog.
#   make                               every test module below
#   make one MODULE=test_sequencer TOPLEVEL=troughtrack_logic
# Results: $(BUILD)/<module>/results.xml
REPO  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BUILD ?= $(REPO)/build/logic_tests

# module:toplevel
RUNS := test_phase_decode:phase_decode test_phase_meter:phase_meter test_loop_filter:loop_filter \
        test_lock_detect:lock_detect test_serial_math:serial_math \
        test_upward_clamp:upward_clamp test_registers:troughtrack_logic \
        test_sequencer:troughtrack_logic test_loop:troughtrack_logic

ifeq ($(TOPLEVEL),)

.PHONY: all $(RUNS)
all: $(RUNS)
$(RUNS):
	@echo "logic_tests: $(word 1,$(subst :, ,$@)) on $(word 2,$(subst :, ,$@))" >&2
	$(MAKE) -f $(lastword $(MAKEFILE_LIST)) MODULE=$(word 1,$(subst :, ,$@)) TOPLEVEL=$(word 2,$(subst :, ,$@))

else

SIM                      ?= icarus
TOPLEVEL_LANG            ?= verilog
VERILOG_SOURCES          := $(sort $(wildcard $(REPO)/rtl/*.sv))
SIM_BUILD                := $(BUILD)/$(MODULE)
COCOTB_RESULTS_FILE      := $(BUILD)/$(MODULE)/results.xml
COCOTB_HDL_TIMEUNIT      := 1ns
COCOTB_HDL_TIMEPRECISION := 1ps
COMPILE_ARGS             += -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array
export PYTHONPATH        := $(REPO):$(REPO)/tests/rtl:$(PYTHONPATH)
export COCOTB_RESULTS_FILE

include $(shell cocotb-config --makefiles)/Makefile.sim

endif
