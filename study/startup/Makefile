PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := $(abspath ../../build/study/startup)
NETLIST := $(abspath ../../build/netlist/bandgap.spice)

.PHONY: all mismatch clean FORCE
.DELETE_ON_ERROR:

all: $(BUILD)/tables.rst
	@cat $<

# the driver runs every variant in its own folder, one after the other
$(BUILD)/tables.rst: ramp.tcl ramp.spice $(NETLIST)
	@mkdir -p $(BUILD)
	tclsh ramp.tcl $(NETLIST) $(BUILD) > $@

# 300 start-ups with mismatch at tt and at ss_cold, -40 C, 1 us ramp, with
# M3 and without it, through sign-off's own sampling
NO_M3 := $(BUILD)/no_m3
SIM := build/signoff/bandgap.sim.startup/spec/startup
SIM_NO_M3 := build/signoff/bandgap_no_m3.sim.startup/spec/startup
SAMPLES := --samples 300 --at temp=-40 --at ramp=1e-6

mismatch: $(BUILD)/mismatch.txt
	@cat $<

$(BUILD)/mismatch.txt: mismatch.tcl no_m3.toml $(NETLIST) $(NO_M3)/bandgap.spice
	cd ../.. && signoff sim signoff/bandgap.toml startup --corner tt $(SAMPLES) > $(BUILD)/tt_m3.log
	cd ../.. && tclsh study/startup/mismatch.tcl "tt with M3" $(SIM) > $@.new
	cd ../.. && signoff sim signoff/bandgap.toml startup --corner ss_cold $(SAMPLES) > $(BUILD)/ss_cold_m3.log
	cd ../.. && tclsh study/startup/mismatch.tcl "ss_cold with M3" $(SIM) >> $@.new
	cd ../.. && signoff sim study/startup/no_m3.toml startup --corner tt $(SAMPLES) > $(BUILD)/tt_no_m3.log
	cd ../.. && tclsh study/startup/mismatch.tcl "tt without M3" $(SIM_NO_M3) >> $@.new
	cd ../.. && signoff sim study/startup/no_m3.toml startup --corner ss_cold $(SAMPLES) > $(BUILD)/ss_cold_no_m3.log
	cd ../.. && tclsh study/startup/mismatch.tcl "ss_cold without M3" $(SIM_NO_M3) >> $@.new
	mv $@.new $@

$(NO_M3)/bandgap.spice: ../../xschem/bandgap.sch ../../tests/faults/m3_removed.patch
	@mkdir -p $(NO_M3)
	cd ../.. && patch -s -o $(NO_M3)/bandgap.sch xschem/bandgap.sch < tests/faults/m3_removed.patch
	cd ../.. && xschem -n -s -q -x --rcfile $(abspath ../../xschem/xschemrc) --tcl 'set undo_type memory' \
		-o $(NO_M3) $(NO_M3)/bandgap.sch > $(NO_M3)/xschem.log 2>&1
	@test -s $@ || { cat $(NO_M3)/xschem.log; exit 1; }

$(NETLIST): FORCE
	$(MAKE) -C ../.. build/netlist/bandgap.spice

clean:
	rm -rf $(BUILD)
