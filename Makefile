SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
BANK_CONFIG := signoff/bank.toml
CORNER ?= tt

.PHONY: all build test pytest signoff loop dco dco_noise model bbpd bbpd_step bbpd_sign duty divider div8_states bank_bench drift crossings tables clean

all: build

-include mk/logic.mk
-include mk/flow.mk
-include mk/model.mk
-include mk/layout.mk
-include mk/plots.mk
-include mk/striped.mk

build: $(BUILD_TARGETS)

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(BANK_CONFIG)
	$(SIGNOFF) run $(CONFIG)

loop dco dco_noise model bbpd bbpd_step bbpd_sign duty divider div8_states: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# the bank alone, every fine code
bank_bench: build
	$(SIGNOFF) sim $(BANK_CONFIG) bank --corner $(CORNER)

# start drift of the DCO with the bias block and the loop's loads, tt only, outside CI
drift: build
	$(SIGNOFF) sim $(CONFIG) drift --corner tt

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings: build
	mkdir -p build
	set -o pipefail; $(SIGNOFF) sim mk/crossings.toml dco divider div8_states bbpd duty bias --samples 0 -j 2 \
	  --corner slow_cold,fast_hot,fast_passives_wcs,slow_passives_bcs \
	  --out build/signoff/crossings 2>&1 | tee build/crossings.log

tables:
	$(PYTHON) tools/gmid_tables.py

clean:
	rm -rf build
