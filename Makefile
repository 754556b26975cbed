# ------------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the wesplit balun
# ------------------------------------------------------------------------------

# Recipes run in bash with pipefail, so a bench that fails inside a pipe
# fails its target.
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

PYTHON  ?= python3
VENV    := .venv
VPYTHON := $(VENV)/bin/python
CONFIG  := signoff/wesplit.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
VDD     ?= 1.8
TEMP    ?= 27
JOBS    ?=
SAMPLES ?=

SIM_OUT       ?= build/sim
CROSSINGS_OUT ?= build/crossings
MISMATCH_OUT  ?= build/mismatch
MODEL_OUT     ?= build/model
MODEL_CSV     ?= doc/records/model.csv

# Each target keeps its runs in its own folder under build/sim, because
# signoff sim empties its folder first and the default one holds the last
# sign-off run that the datasheet reads.
SIM    = signoff sim $(CONFIG) $(if $(JOBS),-j $(JOBS))
SHOW   = $(VPYTHON) -m wesplit.simout

.PHONY: all venv typical corners mismatch tuning crossings test check \
        layout extract model datasheet wideband twotone compression clean

all: typical

# ==============================================================================
# Python environment
# ==============================================================================

# Targets need only that the environment exists. `make venv` also brings it
# up to date with requirements.txt, through a stamp of its own, because
# .venv/bin/python is a link to the system's interpreter and its time is not
# the environment's.
PIP   = $(VPYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
STAMP = $(VENV)/requirements.stamp

venv: $(STAMP)

$(VPYTHON):
	$(PYTHON) -m venv $(VENV)
	$(PIP)

$(STAMP): requirements.txt | $(VPYTHON)
	$(PIP)
	touch $@

# ==============================================================================
# Drawn core
# ==============================================================================
# Every bench simulates the core from its drawing, so every target that
# simulates depends on it. The script reads the kit's poly sheet and contact
# resistances for the pair's gate resistance.

CORE     := signoff/wesplit_core.toml
CORE_GDS := build/gds/wesplit_core.gds
KIT_RC   := $(PDK_ROOT)/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice

$(CORE_GDS): layout/wesplit_core.py $(KIT_RC) | $(VPYTHON)
	$(VPYTHON) layout/wesplit_core.py

layout: $(CORE_GDS)

extract: $(CORE_GDS)
	signoff extract $(CORE)
	signoff run $(CORE) --only drc,lvs
	@echo "extracted core:"
	@signoff sim $(CORE) ac --corner tt $(if $(JOBS),-j $(JOBS)) --out $(SIM_OUT)/extract \
	    | $(SHOW) ac
	@echo "schematic:"
	@signoff sim $(CORE) ac --corner tt --schematic $(if $(JOBS),-j $(JOBS)) --out $(SIM_OUT)/extract_schematic \
	    | $(SHOW) ac

# ==============================================================================
# Benches
# ==============================================================================

TYPICAL := gain_db phase_imbalance_deg amp_imbalance_db cmrr_db s11_db nf_db idd_ma

typical: $(CORE_GDS) | $(VPYTHON)
	@echo "wesplit at tt, 1.8 V, 27 C"
	@$(SIM) ac sp noise current --corner tt --samples 0 --out $(SIM_OUT)/typical \
	    | $(SHOW) ac sp noise current --show $(TYPICAL)

# signoff sim also exits 1 when a row misses its limit, so these loops run
# every corner and then fail if any run did.
corners: $(CORE_GDS) | $(VPYTHON)
	@status=0; \
	for corner in $(CORNERS); do \
	    $(SIM) ac sp noise current --corner $$corner --samples 0 --at vdd=$(VDD) --at temp=$(TEMP) \
	        --out $(SIM_OUT)/corners | $(SHOW) ac sp noise current --at vdd=$(VDD) --at temp=$(TEMP) || status=1; \
	done; \
	exit $$status

# With SAMPLES given, the worst CMRR and phase imbalance over that many
# samples are recorded in doc/records/mismatch.csv instead.
mismatch: $(CORE_GDS) | $(VPYTHON)
ifeq ($(strip $(SAMPLES)),)
	@status=0; \
	$(SIM) ripple --corner tt --samples 20 --out $(SIM_OUT)/mismatch | $(SHOW) ripple || status=1; \
	for corner in $(CORNERS); do \
	    $(SIM) ac --corner $$corner --samples 20 --out $(SIM_OUT)/mismatch | $(SHOW) ac || status=1; \
	done; \
	exit $$status
else
	$(VPYTHON) benches/mismatch.py --samples $(SAMPLES) --out $(MISMATCH_OUT) -j $(or $(JOBS),2)
endif

tuning: $(CORE_GDS) | $(VPYTHON)
	$(SIM) tuning --corner tt --schematic --out $(SIM_OUT)/tuning

# range crossings, outside CI, recorded in doc/records/crossings.csv
crossings: $(CORE_GDS) | $(VPYTHON)
	$(VPYTHON) benches/crossings.py --out $(CROSSINGS_OUT) -j $(or $(JOBS),2)

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: | $(VPYTHON)
	$(VPYTHON) -m pytest -q tests

check: test $(CORE_GDS)
	@for config in $(CONFIGS); do \
	    signoff run $$config; \
	done

# ==============================================================================
# Model and records
# ==============================================================================

# The equation model beside the whole circuit at tt, in both gain modes,
# printed figure by figure. Every corner is recorded in MODEL_CSV.
model: $(CORE_GDS) | $(VPYTHON)
	rm -rf $(MODEL_OUT)
	@for corner in $(CORNERS); do \
	    $(SIM) model --corner $$corner --samples 0 $(if $(JOBS),,-j 2) --out $(MODEL_OUT)/$$corner \
	        | $(SHOW) model || exit 1; \
	done
	$(VPYTHON) -m wesplit.model table $(foreach corner,$(CORNERS),$(MODEL_OUT)/$(corner)/spec/model/$(corner)) \
	    --csv $(MODEL_CSV)

wideband: $(CORE_GDS) | $(VPYTHON)
	$(VPYTHON) benches/wideband.py --out build/wideband

twotone: $(CORE_GDS) | $(VPYTHON)
	$(VPYTHON) benches/twotone.py -j $(or $(JOBS),2)

compression: $(CORE_GDS) | $(VPYTHON)
	$(VPYTHON) benches/compression.py -j $(or $(JOBS),2)

datasheet: $(CORE_GDS) | $(VPYTHON)
	@if [ "$(DATASHEET_RUN)" = 1 ] || [ ! -f build/signoff/wesplit/spec/values.csv ] \
	        || [ ! -f build/signoff/wesplit_core/spec/values.csv ]; then \
	    signoff run $(CONFIG) && signoff run $(CORE); \
	fi
	$(VPYTHON) -m wesplit.datasheet

clean:
	rm -rf build
