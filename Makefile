XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := tgate sc_ota

.PHONY: all netlists check clean layout-cells layout-drc layout crossings notch-mismatch channel-offset converged plots plot-tools \
	model-plots notch-sweep band-edge ecg-record results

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

# the two-tone gain and rejection at converged tolerances, at every corner in both modes (2 kHz
# with 10 and 50 Hz, 2.4 kHz with 10 and 60 Hz); each run takes about half an hour
CONVERGED := tt_fine,ss_cold_fine,ff_hot_fine,tt_60hz_fine,ss_cold_60hz_fine,ff_hot_60hz_fine

converged: netlists layout
	@mkdir -p build
	signoff sim corners/converged.toml twotone --corner $(CONVERGED) --samples 0 -j $(JOBS) --out build/converged > build/converged.log 2>&1; status=$$?; cat build/converged.log; exit $$status

# datasheet plots, written to doc/plots/ and committed; the two-tone run takes about 5 minutes
NOISE_RUN := signoff sim plots/plots.toml noise_density --corner tt,ss_cold,ff_hot
TWOTONE_RUN := signoff sim plots/plots.toml twotone_wave --corner tt
NOISE_DATA := build/plots/noise/spec/noise_density
TWOTONE_DATA := build/plots/twotone/spec/twotone_wave/tt/twotone_wave.dat
PLOT_INPUTS := $(NETLISTS) build/netlist/notch_core_flat.spice build/layout/notch_core.gds $(CONFIGS) plots/plots.toml \
	$(wildcard spice/*.spice benches/lib/*.sp)
PLOTS := doc/plots/notch_core_layout.png doc/plots/noise_density.png doc/plots/twotone.png doc/plots/response.png \
	doc/plots/notch_detail.png

plots: $(PLOTS)

plot-tools:
	@command -v gnuplot > /dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }

# each run leaves a stamp, because signoff sim writes its data files into a folder that it empties first
build/plots/noise.done: plots/noise_density.sp $(PLOT_INPUTS)
	@mkdir -p build/plots
	@rm -f $@
	$(NOISE_RUN) -j $(JOBS) --out build/plots/noise > build/plots/noise.log 2>&1 || { cat build/plots/noise.log; exit 1; }
	@touch $@

build/plots/twotone.done: plots/twotone_wave.sp $(PLOT_INPUTS)
	@mkdir -p build/plots
	@rm -f $@
	$(TWOTONE_RUN) --out build/plots/twotone > build/plots/twotone.log 2>&1 || { cat build/plots/twotone.log; exit 1; }
	@touch $@

doc/plots/notch_core_layout.png: build/layout/notch_core.gds plots/plot.tcl plots/layout.py | plot-tools
	tclsh plots/plot.tcl layout $< $@

doc/plots/noise_density.png: build/plots/noise.done plots/plot.tcl | plot-tools
	tclsh plots/plot.tcl noise $@ "$(NOISE_RUN)" \
		tt=$(NOISE_DATA)/tt/noise_density.dat ss_cold=$(NOISE_DATA)/ss_cold/noise_density.dat ff_hot=$(NOISE_DATA)/ff_hot/noise_density.dat

doc/plots/twotone.png: build/plots/twotone.done plots/plot.tcl | plot-tools
	tclsh plots/plot.tcl twotone $(TWOTONE_DATA) $@ "$(TWOTONE_RUN)"

# the model's response plots, from files of the response format that the model's run writes
model-plots: | plot-tools
	@test -n "$(RESPONSE)" -a -n "$(NOTCH)" || { echo "usage: make model-plots RESPONSE=FILE NOTCH=FILE"; exit 1; }
	tclsh plots/plot.tcl response $(RESPONSE) doc/plots/response.png
	tclsh plots/plot.tcl notch $(NOTCH) doc/plots/notch_detail.png

# the datasheet's results table from the values of a sign-off run, named by RUN
VALUES ?= build/signoff/rosnotch/spec/values.csv
results:
	@test -n "$(RUN)" || { echo "usage: make results RUN='the run that made VALUES' [VALUES=FILE]"; exit 1; }
	@{ echo "Generated by make results (tcl/results_table.tcl) from $(VALUES) of $(RUN)."; echo; \
	  tclsh tcl/results_table.tcl $(VALUES) rst signoff/rosnotch.limits.toml signoff/rosnotch.toml; } > doc/results.rst.tmp
	@mv doc/results.rst.tmp doc/results.rst

# the model's records, each writing its tables into doc/model_records.rst; every one reads the
# parameters of one model_params run a corner, so run one record target at a time because a
# parameter run empties the folder that another target may be reading
MODEL_INPUTS := $(PLOT_INPUTS) corners/records.toml $(wildcard model/*.sv benches/model/*.sp) \
	tcl/model.tcl tcl/model_bench.tcl tcl/model_params.tcl

build/records/params.done: $(MODEL_INPUTS)
	@mkdir -p build/records
	@rm -f $@
	JOBS=$(JOBS) tclsh tcl/records.tcl params
	@touch $@

notch-sweep: build/records/params.done
	tclsh tcl/records.tcl notch-sweep

band-edge: build/records/params.done
	tclsh tcl/records.tcl band-edge

tests/cases/ecg/pqrst.txt: tcl/ecg.tcl
	tclsh tcl/ecg.tcl $@

ecg-record: build/records/params.done tests/cases/ecg/pqrst.txt plots/plot.tcl | plot-tools
	tclsh tcl/records.tcl ecg-record

build/records/response.done: build/records/params.done tcl/records.tcl
	@rm -f $@
	tclsh tcl/records.tcl response
	@touch $@

doc/plots/response.png: build/records/response.done plots/plot.tcl | plot-tools
	tclsh plots/plot.tcl response build/records/response/response.dat $@

doc/plots/notch_detail.png: build/records/response.done plots/plot.tcl | plot-tools
	tclsh plots/plot.tcl notch build/records/response/notch.dat $@
