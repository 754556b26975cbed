# ------------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the wesplit balun
# ------------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
VPYTHON := $(VENV)/bin/python
CONFIG  := signoff/wesplit.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
VDD     ?= 1.8
TEMP    ?= 27

CROSSINGS_OUT ?= build/crossings
MODEL_OUT     ?= build/model

SIM = signoff sim $(CONFIG)

.PHONY: all venv typical corners mismatch tuning crossings test check \
        layout extract model datasheet wideband twotone clean

all: typical

# ==============================================================================
# Python environment
# ==============================================================================

venv: $(VPYTHON)

$(VPYTHON): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VPYTHON)

# ==============================================================================
# Benches
# ==============================================================================

typical: venv
	@for bench in ac sp noise current; do \
	    $(SIM) $$bench --corner tt --samples 0 | head -n 1 || exit 1; \
	done

corners: venv
	@for corner in $(CORNERS); do \
	    for bench in ac sp noise current; do \
	        $(SIM) $$bench --corner $$corner --samples 0 --at vdd=$(VDD) --at temp=$(TEMP) | head -n 1 || exit 1; \
	    done; \
	done

mismatch: venv
	$(SIM) ripple --corner tt
	@for corner in $(CORNERS); do \
	    $(SIM) ac --corner $$corner --samples 20 | sed -n 2p || exit 1; \
	done

tuning: venv
	$(SIM) tuning --corner tt --schematic

# range crossings, outside CI, recorded in doc/records/crossings.csv
crossings: venv
	$(VPYTHON) benches/crossings.py --out $(CROSSINGS_OUT) -j 2

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: venv
	$(VPYTHON) -m pytest -q tests

check: test layout
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# ==============================================================================
# Drawn core
# ==============================================================================

CORE := signoff/wesplit_core.toml

layout: venv
	$(VPYTHON) layout/wesplit_core.py

extract: layout
	signoff extract $(CORE)
	signoff run $(CORE) --only drc,lvs
	@echo "extracted core:"
	@signoff sim $(CORE) ac --corner tt | head -n 1
	@echo "schematic:"
	@signoff sim $(CORE) ac --corner tt --schematic | head -n 1

# ==============================================================================
# Model and records
# ==============================================================================

# the model at tt beside the whole circuit, recorded in doc/records/model.csv
model: venv
	rm -rf $(MODEL_OUT)
	$(SIM) model --corner tt -j 1 --out $(MODEL_OUT) | head -n 1
	$(VPYTHON) -m wesplit.model table $(MODEL_OUT)/spec/model/tt --csv doc/records/model.csv

wideband: venv
	$(VPYTHON) benches/wideband.py --out build/wideband

twotone: venv
	$(VPYTHON) benches/twotone.py

datasheet: venv
	@if [ "$(DATASHEET_RUN)" = 1 ] || [ ! -f build/signoff/wesplit/spec/values.csv ] \
	        || [ ! -f build/signoff/wesplit_core/spec/values.csv ]; then \
	    $(MAKE) layout && signoff run $(CONFIG) && signoff run $(CORE) || exit 1; \
	fi
	$(VPYTHON) -m wesplit.datasheet

clean:
	rm -rf build
