LAYOUT_BUILD := build/gds

.PHONY: layout

BUILD_TARGETS += $(LAYOUT_BUILD)/bank.gds

layout: $(LAYOUT_BUILD)/bank.gds

$(LAYOUT_BUILD)/bank.gds: layout/bank.py spice/bank.sp
	mkdir -p $(@D)
	$(PYTHON) layout/bank.py $@
