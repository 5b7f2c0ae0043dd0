# =============================================================================
# Makefile   Hamvari benches, tests and sign-off
# =============================================================================

CONFIG   := signoff/hamvari.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT       := tt_1v20_27c
CORNERS  := tt_1v20_27c ss_1v08_m40c ff_1v32_105c

# Python packages live in a venv under build/, so that an empty HOME will do;
# the benches' python3 is the venv's.  klayout is the module that the kit's
# LVS runner reads the layout with.
VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
PACKAGES := numpy pytest klayout
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# drawn cells, one klayout.db script each; the kit's PCells need the
# KLayout application, so the scripts run under klayout -zz
LAYOUT_SCRIPTS := $(filter-out layout/figures.py layout/png.py layout/kit.py,$(wildcard layout/*.py))
GDS            := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))
PYTHON_EXE     ?= python3
KLAYOUT_PATH   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all gaintable check test kit-lvs signoff layout layout-png core headroom trim crossings model bandwidth bow-fit plots clean

all: gaintable

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

# main job: the trimmed gain table at the typical corner
gaintable: $(VENV)/ready $(GDS)
	signoff sim $(CONFIG) gaintable --corner $(TT) --out build/gaintable
	@cat build/gaintable/spec/gaintable/$(TT)/gaintable.txt

check: test kit-lvs signoff

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready $(GDS)
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  echo "--- pending items of $$config"; cat signoff/pending; \
	done; exit $$status

# drawn cells
layout: $(GDS)

# the kit's own LVS of the cascode cell, which extracts the isolated wells
# that signoff's extraction leaves out
kit-lvs: $(VENV)/ready build/gds/hamvari_cascode.gds
	$(PYTHON) scripts/kit_lvs.py

build/gds/%.gds: layout/%.py layout/figures.py layout/kit.py
	klayout -zz -r $<

# pictures of the drawn cells for doc/
layout-png: $(GDS)
	@for gds in $(GDS); do \
	  $(PYTHON_EXE) layout/png.py $$(basename $$gds .gds) || exit 1; done

# core characterisation at the three corners and both temperature ends
core: $(VENV)/ready $(GDS)
	@for corner in $(CORNERS); do for temp in -40 27 105; do \
	  signoff sim $(CONFIG) core --corner $$corner --at temp=$$temp || exit 1; \
	done; done

# saturation margins of the cascodes and DAC units, and VIN
headroom: $(VENV)/ready
	$(PYTHON) scripts/headroom.py

# production trim over 20 fixed-seed instances, every corner, into doc/trim.txt
trim: $(VENV)/ready $(GDS)
	$(PYTHON) scripts/trim_study.py

# the trim's bow against the part's own curvature, into doc/bow_fit.txt
bow-fit: $(VENV)/ready $(GDS)
	$(PYTHON) scripts/bow_fit.py

# short benches at the process and passive crossings, into doc/crossings.txt
crossings: $(VENV)/ready $(GDS)
	$(PYTHON) scripts/crossings.py

# -3 dB frequency at five codes, every corner, three temperatures and three
# input currents, into doc/bandwidth.txt
bandwidth: $(VENV)/ready $(GDS)
	$(PYTHON) scripts/bandwidth.py

# records of the behavioural model, into doc/model_records.txt
model: $(VENV)/ready $(GDS)
	$(PYTHON) scripts/model_records.py

# datasheet curves into doc/, with matplotlib
plots: $(VENV)/ready
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
