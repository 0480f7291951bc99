PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := $(abspath ../../build/study/bandgap_review)
NETLIST := $(abspath ../../build/netlist/bandgap.spice)

SAMPLES := 300
GROUPS := all pair amplifier core rest
CORNERS := tt ss_cold ff_hot ff_hot_low ss_cold_high
PROCESSES := tt ss ff sf fs

# every ngspice run is single-threaded, so three jobs use three cores
MAKEFLAGS += -j3

# edits of each netlist variant, named after its subcircuit
EDITS_bandgap :=
EDITS_bandgap_no_m3 := no_m3
EDITS_bandgap_no_mk := no_mk
EDITS_bandgap_no_start := no_m3 no_mk
EDITS_bandgap_no_wells := no_wells
EDITS_bandgap_row_wells := row_wells
EDITS_bandgap_offset := offset
EDITS_bandgap_offset_no_m3 := offset no_m3
EDITS_bandgap_split := split
EDITS_bandgap_half_d2 := half_d2

# trim points of run 8, R1 = R2 units and R0T bank size, 0 for no bank
TRIMS := 40_0 40_4 40_5 40_6 39_0 39_20 39_40
$(foreach trim,$(TRIMS),$(eval EDITS_bandgap_r1_$(subst _,_bank_,$(trim)) := \
	r1_$(word 1,$(subst _, ,$(trim))) bank_$(word 2,$(subst _, ,$(trim)))))

RESULTS := $(BUILD)/injection/injection.log \
	$(BUILD)/startup/tempco.txt \
	$(BUILD)/wells/wells.txt \
	$(GROUPS:%=$(BUILD)/mismatch/%/vref.txt) \
	$(BUILD)/offset/offset.log \
	$(CORNERS:%=$(BUILD)/loop/%/loop.txt) \
	$(PROCESSES:%=$(BUILD)/process/%/process.txt) \
	$(BUILD)/ptat/ptat.txt \
	$(BUILD)/trim/trim.txt

.PHONY: all clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: $(BUILD)/tables.txt
	@cat $<

$(BUILD)/tables.txt: review.tcl ../tables.tcl $(BUILD)/netlist.spice $(RESULTS)
	tclsh review.tcl report $(BUILD) > $@

# the copy keeps its date while the schematic is unchanged
$(BUILD)/netlist.spice: FORCE
	$(MAKE) -C ../.. build/netlist/bandgap.spice
	@mkdir -p $(@D)
	cmp -s $(NETLIST) $@ || cp $(NETLIST) $@

# run directories
$(BUILD)/%/.spiceinit: spiceinit
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/loop/%/models.spice: review.tcl
	@mkdir -p $(@D)
	tclsh review.tcl header $* > $@

$(BUILD)/process/%/models.spice: review.tcl
	@mkdir -p $(@D)
	tclsh review.tcl header $* > $@

$(BUILD)/mismatch/%/models.spice: review.tcl
	@mkdir -p $(@D)
	tclsh review.tcl header tt mismatch > $@

$(BUILD)/%/models.spice: review.tcl
	@mkdir -p $(@D)
	tclsh review.tcl header tt > $@

$(BUILD)/mismatch/%/bandgap.cir: review.tcl $(BUILD)/netlist.spice
	@mkdir -p $(@D)
	tclsh review.tcl netlist $(BUILD)/netlist.spice bandgap $(filter-out only_all,only_$*) > $@

$(BUILD)/mismatch/%/matched.spice: review.tcl $(BUILD)/netlist.spice
	@mkdir -p $(@D)
	if [ $* = all ]; then echo "* every device keeps its mismatch" > $@; \
	else tclsh review.tcl matched $(BUILD)/netlist.spice > $@; fi

$(BUILD)/%.cir: review.tcl $(BUILD)/netlist.spice
	@mkdir -p $(@D)
	tclsh review.tcl netlist $(BUILD)/netlist.spice $(notdir $*) $(EDITS_$(notdir $*)) > $@

# deck in its run directory, a log that names an error fails the run
define simulate
cp $< $(@D)/
cd $(@D) && ngspice -b $(notdir $<) > $(basename $(notdir $<)).log 2>&1 \
	|| { cat $(basename $(notdir $<)).log; exit 1; }
@! grep -i "error" $(@D)/$(basename $(notdir $<)).log
endef

SETUP = $(addprefix $(@D)/,.spiceinit models.spice)

.SECONDEXPANSION:

$(BUILD)/injection/injection.log: injection.spice $$(SETUP) $$(@D)/bandgap.cir
	$(simulate)

$(BUILD)/startup/tempco.txt: tempco.spice $$(SETUP) \
		$$(addprefix $$(@D)/bandgap,.cir _no_m3.cir _no_mk.cir _no_start.cir)
	rm -f $@
	$(simulate)
	@test -s $@

$(BUILD)/wells/wells.txt: wells.spice $$(SETUP) $$(addprefix $$(@D)/bandgap,.cir _no_wells.cir _row_wells.cir)
	rm -f $@
	$(simulate)
	@test -s $@

$(BUILD)/offset/offset.log: offset.spice $$(SETUP) \
		$$(addprefix $$(@D)/bandgap_offset,.cir _no_m3.cir)
	$(simulate)

$(BUILD)/loop/%/loop.txt: loop.spice $$(SETUP) $$(addprefix $$(@D)/bandgap,.cir _split.cir)
	rm -f $@
	$(simulate)
	@test -s $@

$(BUILD)/process/%/process.txt: process.spice $$(SETUP) $$(@D)/bandgap.cir
	rm -f $@
	$(simulate)
	@test -s $@

$(BUILD)/ptat/ptat.txt: ptat.spice $$(SETUP) $$(addprefix $$(@D)/bandgap,.cir _half_d2.cir)
	rm -f $@
	$(simulate)
	@test -s $@

$(BUILD)/trim/trim.txt: trim.spice $$(SETUP) \
		$$(foreach trim,$(TRIMS),$$(@D)/bandgap_r1_$$(subst _,_bank_,$$(trim)).cir)
	rm -f $@
	$(simulate)
	@test -s $@

# one sample per run, seeded as sign-off seeds its mismatch samples
$(BUILD)/mismatch/%/vref.txt: mismatch.spice $$(SETUP) $$(@D)/matched.spice $$(@D)/bandgap.cir
	cp $< $(@D)/
	echo "seed vref" > $@.part
	cd $(@D) && for seed in $$(seq 1 $(SAMPLES)); do \
		echo ".option seed=$$seed" > seed.spice; \
		ngspice -b mismatch.spice > mismatch.log 2>&1 || { cat mismatch.log; exit 1; }; \
		! grep -i "error" mismatch.log || exit 1; \
		vref=$$(sed -n 's/^vref_v = //p' mismatch.log); \
		[ -n "$$vref" ] || { cat mismatch.log; exit 1; }; \
		echo "$$seed $$vref" >> vref.txt.part; \
	done
	mv $@.part $@

clean:
	rm -rf $(BUILD)
