LOGIC_BUILD  := build/logic
LOGIC_CORE   := rtl/pll_reset_sync.sv rtl/pll_lfsr.sv rtl/pll_gear.sv rtl/pll_pi_filter.sv \
                rtl/pll_sigma_delta.sv rtl/pll_logic.sv rtl/pll_clock_gate.sv
LOGIC_COSIM  := rtl/pll_logic_cosim.sv $(LOGIC_CORE)
IVERILOG     ?= iverilog
VVP          ?= vvp
NGSPICE      ?= ngspice
YOSYS        ?= yosys

# parameter overrides for the cosimulation image, for example -Ppll_logic_cosim.ACQ_UPDATES=64
LOGIC_PARAMS ?=

.PHONY: logic logic-sim logic-cosim-smoke logic-synth logic-bench temperature-lock FORCE

BUILD_TARGETS += $(LOGIC_BUILD)/pll_logic_cosim.vvp

logic: $(LOGIC_BUILD)/pll_logic_cosim.vvp

# the image is rebuilt whenever the overrides change
$(LOGIC_BUILD)/cosim_params: FORCE
	mkdir -p $(@D)
	echo '$(LOGIC_PARAMS)' | cmp -s - $@ || echo '$(LOGIC_PARAMS)' > $@

$(LOGIC_BUILD)/pll_logic_cosim.vvp: $(LOGIC_COSIM) $(LOGIC_BUILD)/cosim_params mk/logic.mk
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pll_logic_cosim $(LOGIC_PARAMS) -o $@ $(LOGIC_COSIM)

$(LOGIC_BUILD)/pll_filter_tb.vvp: tests/rtl/pll_filter_tb.sv $(LOGIC_CORE)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pll_filter_tb -o $@ $^

$(LOGIC_BUILD)/pll_reset_tb.vvp: tests/rtl/pll_reset_tb.sv $(LOGIC_CORE) rtl/pll_ref_watchdog.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pll_reset_tb -o $@ $^

logic-sim: $(LOGIC_BUILD)/pll_filter_tb.vvp $(LOGIC_BUILD)/pll_reset_tb.vvp
	cd $(LOGIC_BUILD) && $(VVP) -n pll_filter_tb.vvp && $(VVP) -n pll_reset_tb.vvp

# the deck finds its image by a relative path, so it runs from the build folder
logic-cosim-smoke: $(LOGIC_BUILD)/pll_logic_cosim.vvp
	cd $(LOGIC_BUILD) && $(NGSPICE) -b $(CURDIR)/tests/cosim_smoke.sp

FORCE:

LOGIC_ALL := $(sort $(wildcard rtl/*.sv))
CELL_LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# the clock gates are the kit's cell under SYNTHESIS, read as a black box, so that no latch is left
logic-synth:
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log \
	  -p "read_liberty -lib $(CELL_LIBERTY); read_slang -D SYNTHESIS $(LOGIC_ALL); synth -top pll_top; \
	      select -assert-none t:*latch* t:*LATCH*; stat"

# the logic bench as signoff runs it, with its images built in build/logic/bench
logic-bench:
	$(PYTHON) -m bench.logic

# the drift of a locked part over the temperature range, as signoff runs it
temperature-lock:
	$(PYTHON) -m bench.temperature_lock
