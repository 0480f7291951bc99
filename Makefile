PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

CELLS := prim_guardring prim_ccpair prim_mirror prim_resarray prim_caparray prim_dtmos
BLOCKS := bandgap
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGIC := magic -dnull -noconsole -rcfile $(CURDIR)/magic/magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory'

BENCHES := $(patsubst xschem/tb/%.sch,build/benches/%.spice,$(wildcard xschem/tb/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists benches layouts check signoff test figures clean
.DELETE_ON_ERROR:

all: netlists benches layouts

netlists: $(NETLISTS) $(LVS_NETLISTS)

benches: $(BENCHES)

layouts: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# the LVS view leaves out what Magic does not extract (lvs_ignore=open)
build/lvs/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set lvs_ignore 1' -o $(CURDIR)/build/lvs $< > build/lvs/$*.log 2>&1
	@test -s $@ || { cat build/lvs/$*.log; echo "xschem wrote no LVS netlist for $*"; exit 1; }

build/benches/%.spice: xschem/tb/%.sch xschem/xschemrc $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D)
	SNERRA_BENCH=1 $(XSCHEM) -o $(CURDIR)/build/benches $< > build/benches/$*.log 2>&1
	@test -s $@ || { cat build/benches/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

build/gds/%.gds: magic/%.tcl magic/snerra.tcl $(wildcard magic/snerra/*.tcl) magic/build.tcl magic/magicrc
	@mkdir -p build/work/$* build/gds build/mag
	cd build/work/$* && $(MAGIC) $(CURDIR)/magic/build.tcl $* $(CURDIR)/build > layout.log 2>&1 \
		|| { cat layout.log; exit 1; }
	@grep '^layout\|^drc:' build/work/$*/layout.log
	@test -s $@

check: all
	tclsh tests/run.tcl
	@mkdir -p build/guardring
	@status=0; for cell in $(CELLS); do \
		log=build/guardring/$$cell.log; \
		$(MAGIC) check/guardring.tcl build/mag/$$cell.mag < /dev/null > $$log 2>&1 || status=1; \
		grep '^pass \|^fail \|^guardring ' $$log || tail -n 20 $$log; \
		grep -q "^guardring $$cell: .*, pass$$" $$log || status=1; \
	done; exit $$status

signoff: all
	@mkdir -p build/signoff-logs
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		signoff run $$config > build/signoff-logs/$$name.log 2>&1; rc=$$?; \
		cat build/signoff-logs/$$name.log; \
		last=$$(tail -n 1 build/signoff-logs/$$name.log); \
		case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
		[ $$rc -eq 0 ] || status=1; \
	done; exit $$status

test: all
	$(MAKE) check
	$(MAKE) signoff

# datasheet plots, committed under doc/figures
figures: doc/figures/bandgap_vref_temp.png

doc/figures/bandgap_vref_temp.png: doc/figures/vref_temp.spice build/netlist/bandgap.spice
	@mkdir -p build/figures
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/figures/models.spice
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/figures/.spiceinit
	cp build/netlist/bandgap.spice doc/figures/vref_temp.spice build/figures/
	cd build/figures && ngspice -b vref_temp.spice > vref_temp.log 2>&1 || { cat vref_temp.log; exit 1; }
	cp build/figures/bandgap_vref_temp.png $@

clean:
	rm -rf build
