SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
CORNER ?= tt

.PHONY: all build test pytest signoff loop dco bbpd duty divider div8_states drift tables clean

all: build

-include mk/logic.mk
-include mk/model.mk

build: $(BUILD_TARGETS)

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

loop dco bbpd duty divider div8_states: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# start drift of the DCO with the bias block and the loop's loads, tt only, outside CI
drift: build
	$(SIGNOFF) sim $(CONFIG) drift --corner tt

tables:
	$(PYTHON) tools/gmid_tables.py

clean:
	rm -rf build
