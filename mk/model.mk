MODEL_BUILD := build/model
OPENVAF     ?= openvaf
IVERILOG    ?= iverilog
PYTHON      ?= python3
NGSPICE     ?= ngspice

# presets that put the model at 5.000 GHz at tt, as found by run_model.py, and its gains
MODEL_PARAMS := PRESET_COARSE=62 PRESET_INTEG=7072589 KP_ACQ_M=128 KP_ACQ_E=2 KI_ACQ_M=128 \
                KI_ACQ_E=-3 KP_TRK_M=9 KP_TRK_E=0 KI_TRK_M=9 KI_TRK_E=-6 ACQ_UPDATES=255 DITHER=1

MODEL_LOGIC := $(wildcard rtl/*.sv)

.PHONY: model-build model-loop model-deck model-plot temperature

BUILD_TARGETS += $(MODEL_BUILD)/dco.osdi

model-build: $(MODEL_BUILD)/dco.osdi $(MODEL_BUILD)/logic.vvp

$(MODEL_BUILD)/dco.osdi: model/dco.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

$(MODEL_BUILD)/logic.vvp: $(MODEL_LOGIC) mk/model.mk
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pll_logic_cosim $(MODEL_PARAMS:%=-Ppll_logic_cosim.%) -o $@ $(MODEL_LOGIC)

# presets found afresh, then the loop with its figures
model-loop: $(MODEL_BUILD)/dco.osdi
	$(PYTHON) model/run_model.py

# the committed deck as it stands, from the repository root
model-deck: model-build
	$(NGSPICE) -b model/loop.sp

model-plot:
	$(PYTHON) tools/plot_lock.py $(MODEL_BUILD)/run_tt/lock_tt.txt doc/img/lock_model_tt.png \
	  --title "run_model.py at tt, 100 ps step, behavioural model"

# the DCO over -40 to 105 °C at the codes for 5.0 GHz at 27 °C, each corner on its own core, outside CI
temperature: build
	mkdir -p build
	set -o pipefail; $(SIGNOFF) sim mk/temperature.toml temperature --corner tt,slow,fast -j 3 \
	  --out build/signoff/temperature 2>&1 | tee build/temperature.log
