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

# the bank's configuration runs beside the loop's on two cores, its output shown after
signoff: build
	mkdir -p build
	$(SIGNOFF) run $(BANK_CONFIG) -j 2 > build/signoff_bank.log 2>&1 & bank=$$!; \
	$(SIGNOFF) run $(CONFIG); pll=$$?; \
	wait $$bank; bank=$$?; \
	echo "signoff run $(BANK_CONFIG):"; cat build/signoff_bank.log; \
	test $$pll -eq 0 && test $$bank -eq 0

dco dco_noise model bbpd bbpd_step bbpd_sign duty divider div8_states: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# signoff prints a bench's output when it ends, so the loop bench's log is followed while it runs
LOOP_OUT := build/signoff/pll.sim.loop
LOOP_LOG := $(LOOP_OUT)/spec/loop/$(CORNER)/command.log
loop: build
	rm -f $(LOOP_LOG)
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT) & pid=$$!; \
	while kill -0 $$pid 2>/dev/null && [ ! -f $(LOOP_LOG) ]; do sleep 1; done; \
	tail --pid=$$pid -n +1 -F $(LOOP_LOG) 2>/dev/null; \
	wait $$pid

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
