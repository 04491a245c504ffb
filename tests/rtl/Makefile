# cocotb tests of the reference-rate logic (rtl/) on Icarus Verilog.
#   make            every top level below, one cocotb run each
#   make TOPLEVEL=pi_filter MODULE=test_pi_filter    one run
# Results: $(BUILD)/<top>/results.xml (bench/logic_tests.sh counts them).
REPO  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BUILD ?= $(REPO)/build/logic_tests
TOPS  := phase_decode pi_filter dsm1 troughtrack_logic

ifeq ($(TOPLEVEL),)

.PHONY: all $(TOPS)
all: $(TOPS)
$(TOPS):
	$(MAKE) -f $(lastword $(MAKEFILE_LIST)) TOPLEVEL=$@ MODULE=test_$@

else

SIM                      ?= icarus
TOPLEVEL_LANG            ?= verilog
VERILOG_SOURCES          := $(sort $(wildcard $(REPO)/rtl/*.sv))
SIM_BUILD                := $(BUILD)/$(TOPLEVEL)
COCOTB_RESULTS_FILE      := $(BUILD)/$(TOPLEVEL)/results.xml
COCOTB_HDL_TIMEUNIT      := 1ns
COCOTB_HDL_TIMEPRECISION := 1ps
export PYTHONPATH        := $(REPO):$(REPO)/tests/rtl:$(PYTHONPATH)
export COCOTB_RESULTS_FILE

include $(shell cocotb-config --makefiles)/Makefile.sim

endif
