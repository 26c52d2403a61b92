# trovco build and results

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
CONFIG     := signoff/trovco.toml

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
RTL        := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl channel test signoff headroom clean layout layout-png crossings datasheet-plots

all: netlists rtl layout extract

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# logic for d_cosim: Icarus for the logic's own benches, Verilator for the channel decks
rtl: $(BUILD)/rtl/trovco_cosim.vvp $(BUILD)/rtl/trovco_cosim.so

$(BUILD)/rtl/trovco_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(filter-out rtl/%_tb.sv,$(RTL))

# ngspice's vlnggen names the library after the first .v file it is given
$(BUILD)/rtl/trovco_cosim.so: $(RTL)
	@mkdir -p $(@D)
	rm -rf $(@D)/trovco_cosim_obj_dir $(@D)/trovco_cosim.v
	cp rtl/trovco_cosim.sv $(@D)/trovco_cosim.v
	cd $(@D) && ngspice vlnggen -- -sv --top-module trovco_cosim trovco_cosim.v \
	    $(addprefix $(CURDIR)/,$(filter-out rtl/trovco_cosim.sv rtl/%_tb.sv,$(RTL))) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# ring layouts in Magic (single-ended and feed-forward), and their pictures
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/ring.mag $(BUILD)/layout/ring_ff.mag

$(BUILD)/layout/ring.mag: layout/ring.tcl layout/mirror.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl </dev/null

$(BUILD)/layout/ring_ff.mag: layout/ring_ff.tcl layout/mirror.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_ff.tcl </dev/null

layout-png: doc/ring_layout.png doc/ring_ff_layout.png

# each ring as Magic extracts it for signoff, and the same with its parallel fingers
# joined, which the channel's benches simulate (one instance a mirror device, not 24);
# ring_ff's couplings under 1 fF also go to ground (doc/runtime.md)
.PHONY: extract
extract: $(BUILD)/extracted/ring_merged.spice $(BUILD)/extracted/ring_ff_merged.spice

$(BUILD)/extracted/ring_merged.spice: $(BUILD)/layout/ring.mag scripts/fingers.tcl $(BUILD)/xschem/ring_stage.spice $(BUILD)/xschem/ring_mirror.spice
	signoff extract signoff/ring.toml ring
	tclsh scripts/fingers.tcl $(BUILD)/extracted/ring.spice $@

$(BUILD)/extracted/ring_ff_merged.spice: $(BUILD)/layout/ring_ff.mag scripts/fingers.tcl spice/ring_ff.spice $(BUILD)/xschem/ff_stage.spice $(BUILD)/xschem/ring_mirror.spice
	signoff extract signoff/ring_ff.toml ring_ff
	tclsh scripts/fingers.tcl -lump 1f $(BUILD)/extracted/ring_ff.spice $@

# datasheet curves: gain against supply, the model's spectrum and the transfer curve
datasheet-plots: all
	tclsh scripts/plots.tcl $(BUILD)/plots
	tclsh scripts/plots.tcl -levels $(BUILD)/sndr_levels

doc/ring_layout.png: layout/ring_png.py $(BUILD)/layout/ring.mag
	$(or $(PYTHON_EXE),python3) layout/ring_png.py $(BUILD)/layout/ring.gds $@

doc/ring_ff_layout.png: layout/ring_png.py $(BUILD)/layout/ring_ff.mag
	$(or $(PYTHON_EXE),python3) layout/ring_png.py $(BUILD)/layout/ring_ff.gds $@

clean:
	rm -rf $(BUILD)

# main job: the whole channel at typical, printing its counts
channel: all
	signoff sim $(CONFIG) levels --corner tt --out $(BUILD)/channel
	@grep -E '^(counts|level means)' $(BUILD)/channel/spec/levels/tt/post.log

# tests of the scripts and the logic
test: all
	tclsh tests/run.tcl

# operating-point margins of bias, transconductor and mirrors
headroom: netlists
	signoff sim $(CONFIG) headroom --corner tt

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the supply, temperature and
# process ranges, and the second mode's start-up, outside CI; doc/crossings.md
# records what they print
CROSSINGS  := ss_cold_nom,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_rclow,ff_hot_rchigh,tt_rclow,tt_rchigh
JOBS       ?= 4

crossings: all
	@mkdir -p $(BUILD)/crossings
	for bench in headroom ring sampler startup noise; do \
		signoff sim signoff/crossings/trovco_crossings.toml $$bench --corner $(CROSSINGS) \
			-j $(JOBS) --out $(BUILD)/crossings/$$bench > $(BUILD)/crossings/$$bench.log 2>&1 || exit 1; \
		cat $(BUILD)/crossings/$$bench.log; \
	done
	signoff sim signoff/crossings/trovco_ff_crossings.toml startup --corner $(CROSSINGS) \
		-j $(JOBS) --out $(BUILD)/crossings/ff_startup > $(BUILD)/crossings/ff_startup.log 2>&1 \
		|| { cat $(BUILD)/crossings/ff_startup.log; exit 1; }
	cat $(BUILD)/crossings/ff_startup.log

# second mode's records outside CI: five DC levels at the two extreme corners and
# the zero-input supply shift with two mismatch samples a corner. signoff sim
# judges supply_current, set at tt only, at ss_cold and ff_hot too, so the levels
# command's exit status is not used. Those runs must each print their figures
# instead, and dc_levels must be met. Every run is printed before the target fails.
.PHONY: ff-records
FF_CONFIG  := signoff/trovco_ff.toml
FF_JOBS    ?= 2
FF_RECORDS ?= $(BUILD)/ff_records

ff-records: all
	@mkdir -p $(FF_RECORDS)
	@status=0; \
	signoff sim $(FF_CONFIG) levels --corner ss_cold,ff_hot -j $(FF_JOBS) \
		--out $(FF_RECORDS)/levels > $(FF_RECORDS)/levels.log 2>&1; \
	cat $(FF_RECORDS)/levels.log; \
	for corner in ss_cold ff_hot; do \
		grep -q "^levels $$corner: errors=" $(FF_RECORDS)/levels.log \
			|| { echo "ff-records: levels at $$corner printed no figures"; status=1; }; \
	done; \
	grep -q '^row dc_levels, met' $(FF_RECORDS)/levels.log \
		|| { echo "ff-records: dc_levels is not met at ss_cold and ff_hot"; status=1; }; \
	signoff sim $(FF_CONFIG) supply --corner tt,ss_cold,ff_hot --samples 2 -j $(FF_JOBS) \
		--out $(FF_RECORDS)/supply > $(FF_RECORDS)/supply.log 2>&1 || status=1; \
	cat $(FF_RECORDS)/supply.log; \
	exit $$status

# SNDR, SNR and THD of the model against input level, one set of block curves a
# corner, outside CI; datasheet-plots draws the last sweep
.PHONY: sndr-levels
SNDR_CORNERS ?= tt ss_cold ff_hot

sndr-levels: all
	tclsh scripts/sndr_levels.tcl $(BUILD)/sndr_levels $(SNDR_CORNERS)

# stock OpenROAD flow of the logic on sky130hd, slow and fast corners
.PHONY: flow

flow:
	tclsh flow/run.tcl $(BUILD)/flow
	tclsh scripts/flowreport.tcl $(BUILD)/flow/logs/sky130hd/trovco/base

# planted timing faults that the flow bench's gate-level runs must catch, on the
# routed logic that make flow leaves in build/flow
.PHONY: gatelevel-faults

gatelevel-faults:
	tclsh tests/gatelevel/faults.tcl $(BUILD)/flow/results/sky130hd/trovco/base $(BUILD)/gatelevel/faults

# THD at -6 dBFS from a converged DC sweep of transconductor and rings on
# transistors, beside the model's THD at the same corner, outside CI
.PHONY: linearity
LINEARITY_CORNERS ?= tt ss_cold ff_hot

linearity: all
	tclsh scripts/linearity_sweep.tcl -j 2 $(BUILD)/linearity $(LINEARITY_CORNERS)
