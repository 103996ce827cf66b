# RANSC: 2:1 interleaved switched-capacitor step-down converter on IHP SG13G2
PYTHON ?= python3
CONFIG := signoff/ransc.toml

.PHONY: all setup test model-test trim sweeps budget crossings records ramps plots loadline loadstep ibias-range \
	trim-pins ibias-open standalone layout layout-png signoff clean

# the whole converter at the typical corner, on the drawn core's extracted netlist
all: setup layout
	signoff sim $(CONFIG) load --corner tt --samples 0

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup model-test
	$(PYTHON) -m pytest -q tests

# the real-number model's self-checking testbench in Icarus
model-test:
	mkdir -p build/model
	iverilog -g2012 -o build/model/tb_ransc model/ransc.sv model/tb_ransc.sv
	vvp -n build/model/tb_ransc

# one trim code per process corner (benches/trim_codes.csv)
trim: setup
	$(PYTHON) -m ransc.trim --table

# the clock over supply and temperature at each process's code
sweeps: setup
	$(PYTHON) -m ransc.trim --sweep doc/clock_sweep.csv

# the no-load input current block by block at tt
budget: setup
	$(PYTHON) -m ransc.budget tt

# the specification's crossings, once, outside CI
crossings: setup layout
	signoff extract signoff/ransc_power.toml ransc_power
	$(PYTHON) -m ransc.crossings build/extracted/ransc_power.spice doc/crossings.csv

# the model's long records beside transistor points (tt, extracted core), outside CI
records: setup layout
	signoff extract signoff/ransc_power.toml ransc_power
	$(PYTHON) -m ransc.records build/extracted/ransc_power.spice doc/model_load.csv doc/model_clock.csv

# the converter from a 1 ms input ramp and through a dip to 0.5 V, three corners, outside CI
ramps: setup layout
	signoff extract signoff/ransc_power.toml ransc_power
	$(PYTHON) -m ransc.ramps build/extracted/ransc_power.spice doc/ramps.csv

# the datasheet's curves from those records, make sweeps' table and a start-up run at slow
plots: setup layout
	signoff extract signoff/ransc_power.toml ransc_power
	$(PYTHON) -m ransc.plots build/extracted/ransc_power.spice

# the datasheet's characterisation, outside CI: output against load at every corner, a load
# step of 1 to 10 uA, and the clock against the IBIAS current
loadline: setup layout
	signoff extract signoff/ransc_power.toml ransc_power
	$(PYTHON) -m ransc.characterise loadline build/extracted/ransc_power.spice doc/load_corners.csv

loadstep: setup layout
	signoff extract signoff/ransc_power.toml ransc_power
	$(PYTHON) -m ransc.characterise loadstep build/extracted/ransc_power.spice doc/load_step.csv

ibias-range: setup
	$(PYTHON) -m ransc.characterise ibias-range doc/ibias_range.csv

trim-pins: setup
	$(PYTHON) -m ransc.characterise trim-pins doc/trim_pins.csv

# one instance in plain ngspice, outside signoff, with the kit's own start-up file
standalone: layout
	signoff extract signoff/ransc_power.toml ransc_power
	SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b benches/standalone.sp

# the converter with its bias pin open from a slow ramp, at CORNER (tt, slow or fast)
CORNER ?= tt
ibias-open: setup layout
	signoff extract signoff/ransc_power.toml ransc_power
	$(PYTHON) -m ransc.bench --outside ibias_open $(CORNER) build/extracted/ransc_power.spice

# every row at every corner, the core's own configuration first (minutes; CI runs both)
signoff: setup layout
	signoff run signoff/ransc_power.toml
	signoff run $(CONFIG)

# Each KLayout run gets a private TMPDIR: the kit's PCell library writes its
# preprocessed via_stack code to a fixed name in the temporary directory and
# deletes it after loading, so two runs side by side (the layout faults are
# built in parallel) remove each other's file (doc/failures, note 42).
KLAYOUT := tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# the power core drawn from the kit's PCells into build/gds/ransc_power.gds
layout:
	$(KLAYOUT) -r layout/ransc_power.py

# doc/layout.png from that GDS
layout-png: layout
	$(KLAYOUT) -r layout/png.py

clean:
	rm -rf build spec .pytest_cache
