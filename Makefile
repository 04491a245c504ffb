# troughtrack: the adaptive fabric clock. Every target runs from a fresh clone:
# the first one builds the Python environment (build/venv) from requirements.txt.
#   make                 the loop bench at tt (transistors + RTL), printing its figures
#   make test            what CI runs: unit tests, the whole sign-off (RTL tests in it), the pending list
#   make sim BENCH=blocks CORNER=tt      one bench at one corner
#   make behav           the closed loop on behavioural blocks (fast regression)
#   make rtl-test        the cocotb tests of the logic alone
#   make unit-test       the tests of the model and of the benches' own measures
#   make fits            the model's fits from the blocks bench at three corners
#   make loop-all        the whole transistor closed loop at three corners (about an hour on 3 cores)
#   make crossing-blocks the small blocks at the crossing corners
#   make crossing-tdc    the TDC sweep at its two crossing corners (outside CI)
#   make tdc-boundary    the TDC sweep with its boundary edges at three corners, as CI runs it
#   make -j2 dco-fine    the blocks bench with its DCO sweeps at T/100 at three corners (outside CI)
#   make dco-fine-table  those runs against the last make test's blocks runs (DCO_FINE_REF=.. for others)
#   make layout          draw quad (build/layout/quad.gds) and extract it for the benches
#   make layout-review   the drawn quad's wiring and its figures against the schematic at tt
#   make layout-plot     redraw doc/plots/quad_layout.png from the drawn quad
#   make flow            the logic through the stock OpenROAD flow into build/flow (about 11 min on one thread)
#   make sizing          regenerate the sizing tables (generated files, committed)
#   make plots LABEL=".." redraw doc/plots/*.png from the last `make test` run
#   make datasheet LABEL=".." write the results table of doc/datasheet.md from the same run

SHELL        := /bin/bash
BASE_PYTHON  ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.7/bin/python3) python3)
VENV         := build/venv
export PATH  := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1
CONFIG       := signoff/troughtrack.toml
BENCH        ?= loop
CORNER       ?= tt

.PHONY: all test sim behav rtl-test unit-test fits loop-all crossing-blocks crossing-tdc tdc-boundary dco-fine dco-fine-table sizing signoff pending venv plots datasheet gds layout layout-plot layout-review flow

all: layout
	signoff sim $(CONFIG) loop --corner tt

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

behav: venv
	python3 bench/behav.py

rtl-test: venv
	bash bench/logic_tests.sh

# Each suite prints its own tests as it runs.
unit-test: venv
	python3 -m unittest discover -s tests/model -v
	python3 -m unittest discover -s tests/bench -v
	python3 -m unittest discover -s tests/layout -v
	python3 -m unittest discover -s tests/doc -v
	cd bench/tdc && python3 -m unittest -v test_sweep
	python3 tests/decks/test_measures.py

fits: venv
	python3 bench/make_fits.py tt ss_hot ff_cold

# Each corner runs in its own copy under build/loop-all; doc/loop-all.md records the results.
loop-all: layout
	bash bench/loop/loop_all.sh

crossing-blocks: layout
	python3 bench/crossing_blocks.py

# The TDC sweep at ss_cold and ff_hot_low, its settling judged against the logic's capture.
crossing-tdc: layout
	python3 bench/crossing.py --process ss --temp -40 --vdd 1.71 --res high --cap high --cells dco,prediv,tdc,quad --name tdc_ss_cold -- python3 bench/tdc_sweep.py --capture
	python3 bench/crossing.py --process ff --temp 125 --vdd 1.71 --res low --cap low --cells dco,prediv,tdc,quad --name tdc_ff_hot_low -- python3 bench/tdc_sweep.py --capture

# The TDC sweep with its boundary edges (5 ps either side of every tap's rise), as CI runs it.
tdc-boundary: layout
	python3 bench/crossing.py --process tt --temp 27 --vdd 1.8 --cells dco,prediv,tdc,quad --name tdc_boundary_tt -- python3 bench/tdc_sweep.py --boundary
	python3 bench/crossing.py --process ss --temp 125 --vdd 1.71 --cells dco,prediv,tdc,quad --name tdc_boundary_ss_hot -- python3 bench/tdc_sweep.py --boundary
	python3 bench/crossing.py --process ff --temp -40 --vdd 1.89 --cells dco,prediv,tdc,quad --name tdc_boundary_ff_cold -- python3 bench/tdc_sweep.py --boundary

# The blocks bench with the DCO's sweeps and supply steps at T/100, bands too, outside
# CI: 11 to 14 minutes of one thread a corner, one run folder a corner
# (build/signoff/dco_fine_CORNER). signoff sim exits 1 on the rows missed at every
# corner (fine_dnl, and the stretch row droop_recovery), so its status is ignored
# and the bench's own log decides whether the run finished.
DCO_FINE_CORNERS := tt ss_hot ff_cold

dco-fine: $(addprefix dco-fine-,$(DCO_FINE_CORNERS))

dco-fine-%: layout
	-BLOCKS_DCO_STEPS=100 BLOCKS_BAND_STEPS=100 signoff sim $(CONFIG) blocks --corner $* --out build/signoff/dco_fine_$*
	@log=build/signoff/dco_fine_$*/spec/blocks/$*/command.log; \
	grep -q '^run_time_s = ' $$log && ! grep -q '^bench failed' $$log \
	  || { echo "dco-fine: the blocks bench did not finish at $*; see $$log"; exit 1; }

# Shifts of the DCO's, the fit's and the model's figures from the blocks runs at CI's steps
DCO_FINE_REF ?= build/results/spec/blocks

dco-fine-table: venv
	python3 bench/stepshift.py $(DCO_FINE_REF) build/signoff $(DCO_FINE_CORNERS)

# The GDS alone, which a planted layout fault rebuilds; then Magic's extraction
# (signoff extract, with its LVS match) with the parallel fingers merged, which
# troughtrack.toml simulates in place of the schematic. Both are file targets,
# so that jobs started together find them built.
GDS := build/layout/quad.gds
EXTRACTED := build/layout/quad.ext.spice

gds: $(GDS)
$(GDS): layout/quad.py $(VENV)/.installed
	mkdir -p build/layout
	python3 layout/quad.py $@

layout: $(EXTRACTED)
$(EXTRACTED): $(GDS) layout/fingers.py spice/quad.spice signoff/quad.toml
	signoff extract signoff/quad.toml quad
	python3 layout/fingers.py build/extracted/quad.spice $@

# Wiring capacitance and the change from schematic to extracted at tt (about a minute)
layout-review: layout
	python3 layout/review.py build/extracted/quad.spice

# The logic from rtl/ to a routed, filled layout (flow/Makefile); NUM_CORES=1 as the logic_flow bench runs it
flow:
	$(MAKE) -C flow NUM_CORES=$(or $(NUM_CORES),2)

layout-plot: gds
	python3 layout/plot.py build/layout/quad.gds doc/plots/quad_layout.png

sizing: venv
	$(MAKE) -C sizing all

plots: venv
	@[ -n "$(LABEL)" ] || { echo "make plots: give LABEL, the run the plots come from"; exit 1; }
	@[ -d build/results/spec ] || { echo "make plots: build/results/spec is missing: run make test first"; exit 1; }
	python3 doc/plots/plots.py build/results/spec "$(LABEL)"

datasheet: venv
	@[ -n "$(LABEL)" ] || { echo "make datasheet: give LABEL, the run the results come from"; exit 1; }
	@[ -d build/results/spec ] || { echo "make datasheet: build/results/spec is missing: run make test first"; exit 1; }
	python3 doc/datasheet.py build/results "$(LABEL)"

# The sign-off's last line is its verdict; SIGNOFF FAIL or ERROR fails the target.
# Both configurations run, quad's first; SIGNOFF FAIL or ERROR in either fails the target.
signoff: layout
	@status=0; set -o pipefail; \
	began=$$(date +%s); \
	signoff run signoff/quad.toml | tee build/signoff-quad.txt; \
	echo "quad_signoff $$(( $$(date +%s) - began ))" >> build/ci-phases.txt; \
	tail -n 1 build/signoff-quad.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: sign-off of quad did not pass"; status=1; }; \
	signoff run $(CONFIG) | tee build/signoff.txt; \
	rm -rf build/results && cp -a build/signoff/troughtrack build/results; \
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: sign-off did not pass"; status=1; }; \
	exit $$status

pending:
	@echo "== signoff/pending: rows not met yet, and parts of the specification not built yet =="
	@cat signoff/pending

# The unit tests and the drawn quad's review run beside the sign-off; their logs are printed after it.
# Each phase's wall time goes to build/ci-phases.txt, from which bench/times.py estimates CI on 2 cores.
test: venv
	@start=$$(date +%s); mkdir -p build; \
	: > build/ci-phases.txt; \
	[ -z "$$CI_SETUP_SECONDS" ] || echo "setup $$CI_SETUP_SECONDS" >> build/ci-phases.txt; \
	$(MAKE) --no-print-directory layout || exit 1; \
	echo "layout $$(( $$(date +%s) - start ))" >> build/ci-phases.txt; \
	( began=$$(date +%s); $(MAKE) --no-print-directory unit-test > build/unit-test.log 2>&1; echo $$? > build/unit-test.rc; \
	  echo "unit_tests $$(( $$(date +%s) - began ))" > build/unit-test.time ) & \
	( began=$$(date +%s); $(MAKE) --no-print-directory layout-review > build/layout-review.log 2>&1; echo $$? > build/layout-review.rc; \
	  echo "layout_review $$(( $$(date +%s) - began ))" > build/layout-review.time ) & \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait; cat build/unit-test.time build/layout-review.time >> build/ci-phases.txt; \
	python3 bench/times.py build/results build/ci-phases.txt || status=1; \
	echo "== drawn quad against its schematic (make layout-review) =="; cat build/layout-review.log; \
	[ "$$(cat build/layout-review.rc)" = 0 ] || { echo "make test: layout review failed"; status=1; }; \
	echo "== unit tests (make unit-test) =="; cat build/unit-test.log; \
	[ "$$(cat build/unit-test.rc)" = 0 ] || { echo "make test: unit tests failed"; status=1; }; \
	$(MAKE) --no-print-directory pending; \
	echo "make test: wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status
