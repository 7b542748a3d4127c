# ----------------------------------------------------------------------
# Makefile    RAWMUL sign-off, tests and block benches
# ----------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot

.PHONY: all signoff test deps unit pending blocks gds model-tb records plots clean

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

test: unit model-tb gds signoff pending

# block benches at the three corners, recorded in doc/blocks.md
blocks:
	@mkdir -p build
	$(PYTHON) benches/blocks/run.py --crossings $(CORNERS) > build/blocks.md
	mv build/blocks.md doc/blocks.md

# drawn core, written under build/ only
gds:
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/rawmul_core.py build/gds/rawmul_core.gds

# real-number model testbench, with -Prawmul_model_tb.NAME=VALUE overrides in MODEL_TB_PARAMS
model-tb:
	@mkdir -p build/model_tb
	iverilog -g2012 -I model $(MODEL_TB_PARAMS) -o build/model_tb/rawmul_model_tb.vvp \
	  model/rawmul_model.sv model/rawmul_model_tb.sv
	vvp -n build/model_tb/rawmul_model_tb.vvp

# model records at each corner: linearity surface and trim curve, from
# parameters fitted again by the model bench
records: gds
	@set -e; for corner in $(CORNERS); do \
	  signoff sim signoff/rawmul.toml model --corner $$corner; \
	  $(PYTHON) benches/model.py records \
	    build/signoff/rawmul.sim.model/spec/model/$$corner/model_params.txt build/model/$$corner; \
	  cp build/signoff/rawmul.sim.model/spec/model/$$corner/model_params.txt \
	    build/signoff/rawmul.sim.model/spec/model/$$corner/command.log build/model/$$corner/; \
	done

# datasheet plots from the last whole sign-off run, the model records and
# the step bench on the schematic
plots: deps records
	$(PYTHON) benches/blocks/run.py --benches step $(CORNERS) > build/step.md
	$(PYTHON) benches/plots.py --spec build/signoff/rawmul/spec --blocks build/blocks \
	  --model build/model --out doc \
	  --run "the last signoff run signoff/rawmul.toml in build/, tree at $$(git rev-parse --short HEAD)" \
	  --model-run "make records at $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
