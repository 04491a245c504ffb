# cocotb tests of the reference-rate logic on Icarus Verilog.
#   make                               every test module below
#   make test_sequencer                one module
# Results: $(BUILD)/<module>/results.xml
REPO  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BUILD ?= $(REPO)/build/logic_tests

# module:toplevel
RUNS := test_phase_decode:phase_decode test_phase_meter:phase_meter test_loop_filter:loop_filter \
        test_lock_detect:lock_detect test_serial_math:serial_math \
        test_upward_clamp:upward_clamp test_registers:troughtrack_logic \
        test_sequencer:troughtrack_logic test_loop:troughtrack_logic

MODULES := $(foreach run,$(RUNS),$(word 1,$(subst :, ,$(run))))
top_of   = $(word 2,$(subst :, ,$(filter $(1):%,$(RUNS))))

ifeq ($(TOPLEVEL),)

.PHONY: all $(MODULES)
all: $(MODULES)
$(MODULES):
	@echo "logic_tests: $@ on $(call top_of,$@)" >&2
	$(MAKE) -f $(lastword $(MAKEFILE_LIST)) MODULE=$@ TOPLEVEL=$(call top_of,$@)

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
