# troughtrack: the adaptive fabric clock. Every target runs from a fresh clone:
# the first one builds the Python environment (build/venv) from requirements.txt.
#   make                 the closed-loop run at tt (transistors + RTL), printing its figures
#   make test            what CI runs: RTL tests, the whole sign-off, the pending list
#   make sim BENCH=dco_tune CORNER=tt    one bench at one corner
#   make behav           the closed loop on behavioural blocks (fast regression)
#   make rtl-test        the cocotb tests of the logic alone
#   make sizing          regenerate the sizing tables (generated files, committed)
#   make plots LABEL=".." redraw docs/plots/*.png from the last `make test` run

SHELL        := /bin/bash
BASE_PYTHON  ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.7/bin/python3) python3)
VENV         := build/venv
export PATH  := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1
CONFIG       := signoff/troughtrack.toml
BENCH        ?= loop
CORNER       ?= tt

.PHONY: all test sim behav rtl-test sizing signoff pending venv plots

all: venv
	signoff sim $(CONFIG) loop --corner tt

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

behav: venv
	python3 bench/behav.py

rtl-test: venv
	bash bench/logic_tests.sh

sizing: venv
	$(MAKE) -C sizing all

plots: venv
	@[ -n "$(LABEL)" ] || { echo "make plots: give LABEL, the run the plots come from"; exit 1; }
	python3 docs/plots/plots.py build/signoff/troughtrack/spec "$(LABEL)"

# The sign-off's last line is its verdict; SIGNOFF FAIL or ERROR fails the target.
signoff: venv
	set -o pipefail; signoff run $(CONFIG) | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: sign-off did not pass"; exit 1; }

pending:
	@echo "== signoff/pending: rows not met yet, and parts of the specification not built yet =="
	@cat signoff/pending

test: venv
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory rtl-test && \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "make test: wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status
