# =============================================================================
# Makefile   Hamvari benches, tests and sign-off
# =============================================================================

CONFIG   := signoff/hamvari.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT       := tt_1v20_27c
CORNERS  := tt_1v20_27c ss_1v08_m40c ff_1v32_105c

# Python packages live in a venv under build/, so that an empty HOME will do;
# the benches' python3 is the venv's.
VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
PACKAGES := numpy pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all gaintable check test signoff core headroom plots clean

all: gaintable

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

# main job: the trimmed gain table at the typical corner
gaintable: $(VENV)/ready
	signoff sim $(CONFIG) gainlaw --corner $(TT)

check: test signoff

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  echo "--- pending items of $$config"; cat signoff/pending; \
	done; exit $$status

# core characterisation at the three corners and both temperature ends
core: $(VENV)/ready
	@for corner in $(CORNERS); do for temp in -40 27 105; do \
	  signoff sim $(CONFIG) core --corner $$corner --at temp=$$temp || exit 1; \
	done; done

# saturation margins of the cascodes and DAC units, and VIN
headroom: $(VENV)/ready
	$(PYTHON) scripts/headroom.py

# datasheet curves into doc/, with matplotlib
plots: $(VENV)/ready
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
