XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := tgate sc_ota

.PHONY: all netlists check clean layout-cells layout-drc layout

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
