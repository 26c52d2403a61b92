# trovco build and results

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
CONFIG     := signoff/trovco.toml

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
RTL        := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl channel test signoff headroom clean

all: netlists rtl

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# logic for d_cosim
rtl: $(BUILD)/rtl/trovco_cosim.vvp

$(BUILD)/rtl/trovco_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(filter-out rtl/%_tb.sv,$(RTL))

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
