XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := tgate sc_ota

.PHONY: all netlists check clean layout-cells layout-drc layout crossings notch-mismatch channel-offset

all: netlists

netlists: $(NETLISTS) build/netlist/notch_core_flat.spice

# xschem quits with status 1 and no netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout-cells: $(LAYOUT_CELLS:%=build/layout/%.gds)

# magic exits 0 even when the script stops, so the gds must be there
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep '^pin ' build/layout/$*.log
	@test -s $@ || { echo "no $@, see build/layout/$*.log"; exit 1; }

layout-drc: layout-cells
	LAYOUT_CELLS="$(LAYOUT_CELLS)" $(MAGIC) layout/drc.tcl < /dev/null 2>&1 | grep -v '^Diagnostic' > build/layout/drc.log
	@grep '^drc \|^  [^ ]' build/layout/drc.log
	@grep -q '^drc failed 0$$' build/layout/drc.log

layout: build/layout/notch_core.gds

build/layout/notch_core.gds: layout/notch_core.tcl layout/array.tcl $(LAYOUT_CELLS:%=layout/%.tcl) spice/bandpass.spice spice/summer.spice
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/notch_core.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/notch_core.log"; exit 1; }

# the notch core as LVS sees it, with no estimated wire loads
build/netlist/notch_core_flat.spice: tcl/flatten.tcl spice/notch_core.spice spice/bandpass.spice spice/summer.spice build/netlist/tgate.spice build/netlist/sc_ota.spice
	tclsh tcl/flatten.tcl spice/notch_core.spice notch_core build/netlist/tgate.spice build/netlist/sc_ota.spice > $@.tmp
	@mv $@.tmp $@

clean:
	rm -rf build

check: netlists layout
	tclsh tcl/check.tcl

# records outside CI, each written to build/ and copied by hand into the design notes
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ss_hot,ss_passives_low,ff_passives_high
SHORTEST := frontend_loop bandpass_loop summer_loop startup clkgen settle notch
JOBS ?= 2

crossings: netlists layout
	@mkdir -p build
	signoff sim corners/crossings.toml $(SHORTEST) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

notch-mismatch: netlists layout
	@mkdir -p build
	signoff sim signoff/rosnotch.toml notch --corner tt --samples 30 -j $(JOBS) --out build/notch_mismatch > build/notch_mismatch.log 2>&1; status=$$?; cat build/notch_mismatch.log; exit $$status

channel-offset: netlists layout
	@mkdir -p build
	signoff sim corners/records.toml channel_offset --corner tt -j $(JOBS) --out build/channel_offset > build/channel_offset.log 2>&1; status=$$?; cat build/channel_offset.log; exit $$status
