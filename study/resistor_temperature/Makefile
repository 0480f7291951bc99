PDK_ROOT ?= /opt/pdk
LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
BUILD := $(abspath ../../build/study/resistor_temperature)

# resistor corner to section of the combined library
SECTION_low := ll
SECTION_nom := tt
SECTION_high := hh
CORNERS := low nom high

.PHONY: all clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(BUILD)/tables.txt
	@cat $<

$(BUILD)/tables.txt: fit.py ../tables.py $(CORNERS:%=$(BUILD)/%/single.txt) $(BUILD)/nom/equation.txt
	python3 fit.py $(BUILD) > $@

$(BUILD)/%/models.spice: spiceinit
	@mkdir -p $(@D)
	cp spiceinit $(@D)/.spiceinit
	echo ".lib $(LIBRARY) $(SECTION_$*)" > $@

$(BUILD)/%/single.txt: single.spice $(BUILD)/%/models.spice
	cp single.spice $(@D)/
	cd $(@D) && ngspice -b single.spice > single.log 2>&1 || { cat single.log; exit 1; }
	@! grep -i "^error" $(@D)/single.log
	@grep -h "poly_end_spread\|diffusion_terminal_error" $(@D)/single.log
	@test -s $@

$(BUILD)/%/equation.txt: equation.spice $(BUILD)/%/models.spice
	cp equation.spice $(@D)/
	cd $(@D) && ngspice -b equation.spice > equation.log 2>&1 || { cat equation.log; exit 1; }
	@! grep -i "^error" $(@D)/equation.log
	@test -s $@

clean:
	rm -rf $(BUILD)
