# gemshunt

PYTHON ?= python3
CONFIG := signoff/gemshunt.toml
SEED ?= 1

.PHONY: all typ corners trim tables test layout model datasheet derive clean

all: rtl

include rtl/rules.mk

# Whole amplifier at the typical corner
typ: rtl
	signoff sim $(CONFIG) sparam --corner typ
	signoff sim $(CONFIG) noise --corner typ
	signoff sim $(CONFIG) stab --corner typ
	signoff sim $(CONFIG) power --corner typ
	signoff sim $(CONFIG) sar --corner typ
	$(PYTHON) scripts/derive_gain.py

# Every bench at every corner, with the mismatch samples of the trim rows
corners: rtl
	signoff run $(CONFIG)

# Trim search on transistors for one mismatch sample
trim: rtl
	SEED=$(SEED) $(PYTHON) scripts/trim_sample.py --seed $(SEED)

# npn13G2 sweeps against current density
tables:
	$(PYTHON) scripts/tables.py --work build/tables

# What CI runs
test: rtl logic-test
	$(PYTHON) -m pytest -q tests
	@echo "== Pending rows (unmet or not built)"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'
	signoff run $(CONFIG)

derive:
	$(PYTHON) scripts/derive_gain.py

layout model datasheet:
	@echo "$@: not built yet" >&2
	@exit 1

clean:
	rm -rf build
