PDK_ROOT ?= /opt/pdk
export PDK_ROOT
LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
FET_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice
BUILD := $(abspath ../../build/study/dtmos_element)
MAGIC := magic -dnull -noconsole -rcfile $(abspath ../../magic/magicrc)

CORNERS := tt ss ff
DECKS := junction element slope difference wells source
UNITS := separate shared
SEARCH := 8 9 10 11 12 13
SEARCHES := $(foreach unit,$(UNITS),$(SEARCH:%=$(BUILD)/tt/search_$(unit)_%/search.txt))
RESULTS := $(foreach corner,$(CORNERS),$(DECKS:%=$(BUILD)/$(corner)/%.txt)) $(SEARCHES)

.PHONY: all clean extracted
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: $(BUILD)/tables.txt
	@cat $<

$(BUILD)/tables.txt: study.tcl ../tables.tcl $(FET_MODELS) $(BUILD)/unit.txt $(RESULTS)
	tclsh study.tcl report $(BUILD) > $@

$(BUILD)/unit.txt: unit.tcl ../../magic/snerra.tcl $(wildcard ../../magic/snerra/*.tcl)
	@mkdir -p $(BUILD)/magic
	cd $(BUILD)/magic && $(MAGIC) $(CURDIR)/unit.tcl $@ < /dev/null > unit.log 2>&1 \
		|| { cat unit.log; exit 1; }
	@test -s $@

# the first part of a run directory names the section of the library
$(BUILD)/%/models.spice: spiceinit
	@mkdir -p $(@D)
	cp spiceinit $(@D)/.spiceinit
	echo ".lib $(LIBRARY) $(firstword $(subst /, ,$*))" > $@

$(BUILD)/%.spice: $$(@F)
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/tt/search_%/search.spice: study.tcl
	@mkdir -p $(@D)
	tclsh study.tcl search $(subst _, ,$*) > $@

# the core resistors of these decks come from the tt search
$(BUILD)/%/wells.spice: study.tcl $(BUILD)/unit.txt $(SEARCHES)
	@mkdir -p $(@D)
	tclsh study.tcl wells $(BUILD) > $@

$(BUILD)/%/source.spice: study.tcl $(SEARCHES)
	@mkdir -p $(@D)
	tclsh study.tcl source $(BUILD) > $@

# wrdata appends at every temperature, so an old table is removed first
$(BUILD)/%.txt: $(BUILD)/%.spice $(BUILD)/$$(dir $$*)models.spice
	rm -f $@
	cd $(@D) && ngspice -b $(*F).spice > $(*F).log 2>&1 || { cat $(*F).log; exit 1; }
	@! grep -i "^error" $(BUILD)/$*.log
	@test -s $@

# prim_dtmos after extraction against its schematic, and the junction
# values of every extracted finger against the drawn ones
extracted: $(BUILD)/tt/fingers.txt $(BUILD)/ss/fingers.txt $(BUILD)/ff/fingers.txt
	@for corner in tt ss ff; do echo "$$corner: $$(tail -n 1 $(BUILD)/$$corner/fingers.txt)"; done
	cd ../.. && $(MAKE) build/gds/prim_dtmos.gds build/lvs/prim_dtmos.spice build/benches/dtmos.spice build/netlist/bandgap.spice
	cd ../.. && signoff extract signoff/primitives.toml prim_dtmos
	cd ../.. && tclsh check/junctions.tcl build/extracted/prim_dtmos.spice build/lvs/prim_dtmos.spice
	cd ../.. && tclsh study/dtmos_element/extracted.tcl
	cd ../.. && tclsh study/dtmos_element/extracted.tcl currents

clean:
	rm -rf $(BUILD)
