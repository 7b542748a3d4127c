# ----------------------------------------------------------------------
# Makefile    RAWMUL sign-off, tests and block benches
# ----------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot

.PHONY: all signoff test deps unit pending blocks gds clean

all: gds signoff

# Python packages the measurement code and its tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each is the verdict
signoff:
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; \
	  echo "$$config: $$(( $$(date +%s) - start )) s wall"; \
	done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: unit gds signoff pending

# block benches at the three corners, recorded in doc/blocks.md
blocks:
	@mkdir -p build
	$(PYTHON) benches/blocks/run.py --crossings $(CORNERS) > build/blocks.md
	mv build/blocks.md doc/blocks.md

# drawn core, written under build/ only
gds:
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/rawmul_core.py build/gds/rawmul_core.gds

clean:
	rm -rf build
