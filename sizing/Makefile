# Sizing tables: ngspice sweeps of the kit devices and unit cells.
# At most two ngspice runs at once, one thread each, in $(SIZING_RUN).
PYTHON ?= /root/.pyenv/versions/3.11.7/bin/python3
export SIZING_RUN ?= /tmp/sizing
T := tables

all: $(T)/fet_vth.csv $(T)/cell_delay.csv $(T)/ring.csv

$(T)/fet_vth.csv: devices.py ngrun.py
	$(PYTHON) devices.py

# cells.py writes unit_cells.csv, cell_delay.csv, cell_load.csv, fine_unit.csv
$(T)/cell_delay.csv: cells.py ngrun.py
	$(PYTHON) cells.py

$(T)/ring.csv: ring.py cells.py ngrun.py $(T)/cell_delay.csv
	$(PYTHON) ring.py

clean-run:
	rm -rf $(SIZING_RUN)

.PHONY: all clean-run
