# =============================================================================
# Makefile   Hamvari benches, tests and sign-off
# =============================================================================

CONFIG   := signoff/hamvari.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
TT       := tt_1v20_27c
CORNERS  := tt_1v20_27c ss_1v08_m40c ff_1v32_105c

.PHONY: all gaintable check test signoff core headroom plots clean

all: gaintable

# main job: the trimmed gain table at the typical corner
gaintable:
	signoff sim $(CONFIG) gainlaw --corner $(TT)

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  echo "--- pending items of $$config"; cat signoff/pending; \
	done; exit $$status

# core characterisation at the three corners and both temperature ends
core:
	@for corner in $(CORNERS); do for temp in -40 27 105; do \
	  signoff sim $(CONFIG) core --corner $$corner --at temp=$$temp || exit 1; \
	done; done

# saturation margins of the cascodes and DAC units, and VIN
headroom:
	$(PYTHON) scripts/headroom.py

# datasheet curves into doc/, with matplotlib
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
