STRIPED_BUILD := build/striped
STRIPED_CORNERS ?= tt,slow,fast

.PHONY: striped_coil

# signoff reads the cell coil from a file that holds .subckt coil, so the striped
# subcircuit is copied under that name
$(STRIPED_BUILD)/coil.sp: spice/coil_striped.sp mk/striped.mk
	mkdir -p $(@D)
	{ echo "* generated from spice/coil_striped.sp by mk/striped.mk"; \
	  sed 's/\bcoil_striped\b/coil/g' $<; } > $@

# the dco and dco_noise benches with the striped coil, outside CI
striped_coil: build $(STRIPED_BUILD)/coil.sp
	set -o pipefail; $(SIGNOFF) sim mk/striped.toml dco dco_noise --corner $(STRIPED_CORNERS) -j 2 \
	  --out build/signoff/striped 2>&1 | tee build/striped_coil.log
