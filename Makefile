# gemshunt

CONFIG := signoff/gemshunt.toml
SEED ?= 1
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The benches' measurement scripts run as python3, so the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)


.PHONY: all setup typ corners trim tables test layout model datasheet derive replica-study clean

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
typ: setup
	signoff sim $(CONFIG) sparam --corner typ
	signoff sim $(CONFIG) noise --corner typ
	signoff sim $(CONFIG) stab --corner typ
	signoff sim $(CONFIG) power --corner typ
	signoff sim $(CONFIG) startup --corner typ
	signoff sim $(CONFIG) sar --corner typ
	$(PYTHON) scripts/derive_gain.py

# Every bench at every corner, with the mismatch samples of the trim rows
corners: setup
	signoff run $(CONFIG)

# Trim search on transistors for one mismatch sample
trim: setup
	$(PYTHON) scripts/trim_sample.py --seed $(SEED)

# npn13G2 sweeps against current density
tables: setup
	$(PYTHON) scripts/tables.py --work build/tables

# What CI runs
test: setup logic-test
	$(PYTHON) -m pytest -q tests
	@echo "== Pending rows (unmet or not built)"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'
	signoff run $(CONFIG)

# Gain derivation against ngspice at every corner
derive: setup
	for corner in slow_cold slow_hot fast_cold; do $(PYTHON) scripts/derive_gain.py --corner $$corner || exit 1; done
	$(PYTHON) scripts/derive_gain.py --corner typ --rgnd-scale 1,3,10,30,100

# Replica study: trim through a two-emitter replica, 20 samples at typ
replica-study: setup
	$(PYTHON) scripts/replica_study.py

layout model datasheet:
	@echo "$@: not built yet" >&2
	@exit 1

clean:
	rm -rf build
