LAYOUT_BUILD := build/gds
EXTRACT_BUILD := build/extracted

.PHONY: layout extract layout-plot

BUILD_TARGETS += $(EXTRACT_BUILD)/bank.spice

layout: $(LAYOUT_BUILD)/bank.gds

extract: $(EXTRACT_BUILD)/bank.spice

$(LAYOUT_BUILD)/bank.gds: layout/bank.py spice/bank.sp
	mkdir -p $(@D)
	$(PYTHON) layout/bank.py $@

# signoff's own Magic run, then the fingers of each device joined
$(EXTRACT_BUILD)/magic/bank.spice: $(LAYOUT_BUILD)/bank.gds mk/extract.toml
	$(SIGNOFF) extract mk/extract.toml bank --to $(@D)

$(EXTRACT_BUILD)/bank.spice: $(EXTRACT_BUILD)/magic/bank.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

layout-plot: $(LAYOUT_BUILD)/bank.gds
	$(PYTHON) tools/plot_layout.py $< doc/img/bank_layout.png
