# RANSC: 2:1 interleaved switched-capacitor step-down converter on IHP SG13G2.
#   make          the whole converter at the typical corner: prints its figures
#   make test     the project's tests (measurements, bench figures, trim procedure, clock-bench loads)
#   make trim     regenerates benches/trim_codes.csv (one trim code per process corner)
#   make sweeps   clock over supply and temperature at each process's code (design review R3)
#   make budget   the no-load input current block by block at tt (design review R6)
#   make signoff  the project's sign-off, every row at every corner (minutes; CI runs it)
#   make layout   draws the power core into build/gds/ransc_power.gds (KLayout, the kit's PCells)
#   make layout-png  doc/layout.png from that GDS
PYTHON ?= python3
CONFIG := signoff/ransc.toml

.PHONY: all setup test trim sweeps budget signoff layout layout-png clean

all: setup
	signoff sim $(CONFIG) load --corner tt --samples 0

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

trim: setup
	$(PYTHON) -m ransc.trim --table

sweeps: setup
	$(PYTHON) -m ransc.trim --sweep doc/clock_sweep.csv

budget: setup
	$(PYTHON) -m ransc.budget tt

signoff: setup
	signoff run $(CONFIG)

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/ransc_power.py

layout-png: layout
	$(KLAYOUT) -r layout/png.py

clean:
	rm -rf build spec .pytest_cache
