# Closed-loop cocotb runs of the logic (rtl/) around the model, on Icarus Verilog.
#   make MODULE=test_logic TROUGHTRACK_FIT=tests/cases/fits/tt.json TROUGHTRACK_OUT=build/loop/tt
# python3 -m model.cases runs these for every committed fit.
REPO                     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
RTL                      ?= $(REPO)/rtl
BUILD                    ?= $(REPO)/build/loop
SIM                      ?= icarus
TOPLEVEL_LANG            ?= verilog
TOPLEVEL                 := troughtrack_logic
MODULE                   ?= test_logic
VERILOG_SOURCES          := $(sort $(wildcard $(RTL)/*.sv))
SIM_BUILD                := $(BUILD)/sim_build
COCOTB_RESULTS_FILE      ?= $(BUILD)/results.xml
COCOTB_HDL_TIMEUNIT      := 1ns
COCOTB_HDL_TIMEPRECISION := 1ps
export PYTHONPATH        := $(REPO):$(REPO)/tests/loop:$(PYTHONPATH)
export COCOTB_RESULTS_FILE

include $(shell cocotb-config --makefiles)/Makefile.sim
