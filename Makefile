SHELL := /bin/bash
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/smivref_*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist logic sim test plots clean

all: netlist logic

netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(@D) $*.sch >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

logic: $(BUILD)/logic/smivref_cal.vvp

$(BUILD)/logic/smivref_cal.vvp: rtl/smivref_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

clean:
	rm -rf $(BUILD)

sim: all
	signoff sim signoff/smivref.toml calibrate --corner typical --samples 0

test: all
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/smivref.toml

plots:
	python3 doc/plots.py
