# gemshunt

CONFIG := signoff/gemshunt.toml
SEED ?= 1
VENV := build/venv
PYTHON := $(VENV)/bin/python
# The drawn core's extraction with its wiring lumps, which the amplifier's benches simulate
LUMPED := build/layout/gemshunt_core_lumped.sp

# The benches' measurement scripts run as python3, so the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)


.PHONY: all setup typ corners trim tables test layout layout-png crossings schematic-figures model datasheet derive replica-study spread window flow clean

all: rtl

include rtl/rules.mk

# Python packages that the scripts import
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/installed rtl

# Whole amplifier at the typical corner
typ: setup $(LUMPED)
	signoff sim $(CONFIG) sparam --corner typ
	signoff sim $(CONFIG) noise --corner typ
	signoff sim $(CONFIG) stab --corner typ
	signoff sim $(CONFIG) power --corner typ
	signoff sim $(CONFIG) startup --corner typ
	signoff sim $(CONFIG) sar --corner typ
	$(PYTHON) scripts/derive_gain.py

# Every bench at every corner, with the mismatch samples of the trim rows
corners: setup $(LUMPED)
	signoff run $(CONFIG)

# Trim search on transistors for one mismatch sample
trim: setup $(LUMPED)
	$(PYTHON) scripts/trim_sample.py --seed $(SEED)

# npn13G2 sweeps against current density
tables: setup
	$(PYTHON) scripts/tables.py --work build/tables

# What CI runs
test: setup logic-test layout
	$(PYTHON) -m pytest -q tests
	@echo "== Pending rows (unmet or not built)"
	@test -f signoff/pending
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$' || echo "none"
	signoff run $(CONFIG)

# Gain derivation against ngspice at every corner
derive: setup $(LUMPED)
	for corner in typ slow_cold slow_hot fast_cold; do $(PYTHON) scripts/derive_gain.py --corner $$corner || exit 1; done
	$(PYTHON) scripts/derive_gain.py --core schematic --corner typ --rgnd-scale 1,3,10,30,100

# S21 at 60 GHz at typ with one corner factor moved at a time (doc/gain_spread.md)
spread: setup $(LUMPED)
	$(PYTHON) scripts/gain_spread.py

# RF rows with the inductors' Q and values moved (doc/inductor_window.md); for another core, give
# copies of both configurations that name its netlist, and the netlist itself as WINDOW_CORE
WINDOW_CONFIG ?= $(CONFIG)
WINDOW_CROSSINGS ?= benches/crossings.toml
WINDOW_CORE ?= $(LUMPED)
window: setup $(WINDOW_CORE)
	$(PYTHON) scripts/inductor_window.py --config $(WINDOW_CONFIG) --crossings $(WINDOW_CROSSINGS)

# Replica study: trim through a two-emitter replica, 20 samples at typ
replica-study: setup $(LUMPED)
	$(PYTHON) scripts/replica_study.py

# Drawn core: GDS, extraction and lumps, then its DRC, LVS and sense row
$(LUMPED): layout/core.py layout/lumps.py circuits/gemshunt_core.sp signoff/gemshunt_core.toml $(VENV)/installed
	$(PYTHON) layout/core.py
	signoff extract signoff/gemshunt_core.toml gemshunt_core
	$(PYTHON) layout/lumps.py build/layout/gemshunt_core.gds build/extracted/gemshunt_core.spice $@ --check-strip

layout: setup $(LUMPED)
	signoff run signoff/gemshunt_core.toml

# Shortest bench of each block at the crossings of the specification's ranges, nominal sample
crossings: setup $(LUMPED)
	signoff sim -j 3 benches/crossings.toml bias comp startup trim sparam noise stab ring sar \
	  --corner slow_cold_high,fast_hot_low,ss_bcs,ff_wcs --samples 0

# RF, trim and power figures on the schematic core with estimated wiring, for the README
schematic-figures: setup
	mkdir -p build/schematic
	sed 's/gemshunt_core_est/gemshunt_core/' circuits/gemshunt_core_est.sp > build/schematic/gemshunt_core.sp
	signoff sim -j 3 benches/schematic.toml sparam noise stab_schematic trim power \
	  --corner typ,slow_cold,slow_hot,fast_cold --samples 0

# Trim logic through the kit's stock OpenROAD flow, with its figures
flow:
	python3 flow/run.py

# The layout picture in doc/
layout-png: setup
	$(PYTHON) layout/core.py --plot

# Verilog-A model fitted at every corner and compared with the transistors; one card per corner
model: setup $(LUMPED)
	signoff sim -j 4 $(CONFIG) model --corner typ,slow_cold,slow_hot,fast_cold
	mkdir -p build/model
	for corner in typ slow_cold slow_hot fast_cold; do \
	  cp build/signoff/gemshunt.sim.model/spec/model/$$corner/gemshunt_lna.card build/model/gemshunt_lna_$$corner.card || exit 1; \
	done
	@echo "model: cards in build/model, Verilog-A source in model/gemshunt_lna.va"

# Datasheet, its plots and the Touchstone files from the last sign-off run
datasheet: $(VENV)/installed
	$(PYTHON) scripts/datasheet.py --run build/signoff/gemshunt

clean:
	rm -rf build
