PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := $(abspath ../../build/study/startup)
NETLIST := $(abspath ../../build/netlist/bandgap.spice)

.PHONY: all clean FORCE
.DELETE_ON_ERROR:

all: $(BUILD)/tables.rst
	@cat $<

# the driver runs every variant in its own folder, one after the other
$(BUILD)/tables.rst: ramp.tcl ramp.spice $(NETLIST)
	@mkdir -p $(BUILD)
	tclsh ramp.tcl $(NETLIST) $(BUILD) > $@

$(NETLIST): FORCE
	$(MAKE) -C ../.. build/netlist/bandgap.spice

clean:
	rm -rf $(BUILD)
