# troughtrack_logic through the kit's stock OpenROAD flow
#   make -C flow                  rtl/ to a routed, filled layout in build/flow
#   make -C flow NUM_CORES=1      the same on one thread, as the logic_flow bench runs it
#   make -C flow clean

FLOW_HOME ?= /opt/orfs/flow
PROJECT   := $(abspath $(CURDIR)/..)
WORK_HOME ?= $(PROJECT)/build/flow
NUM_CORES ?= 2
ORFS      := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/config.mk \
             WORK_HOME=$(WORK_HOME) NUM_CORES=$(NUM_CORES)

.PHONY: all clean

# Run every stage, then note the flow's wall time beside its results
all:
	@command -v openroad >/dev/null || { echo "flow: openroad not found on PATH"; exit 1; }
	@command -v yosys >/dev/null || { echo "flow: yosys not found on PATH"; exit 1; }
	@[ -d "$(FLOW_HOME)/platforms/sky130hd" ] || { echo "flow: no sky130hd platform under $(FLOW_HOME)"; exit 1; }
	@mkdir -p $(WORK_HOME)
	@began=$$(date +%s); \
	$(ORFS) finish || exit 1; \
	echo "$$(( $$(date +%s) - began ))" > $(WORK_HOME)/flow_seconds

clean:
	rm -rf $(WORK_HOME)
