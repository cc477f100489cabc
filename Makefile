SHELL := /bin/bash
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/smivref_*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/smivref_*.tcl))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := slow_cold_4v2,fast_hot_2v4,slow_fast_passives,fast_slow_passives
CROSSING_BENCHES := loop block_ota_offset ready supply dac decision levelshift calibrate
CROSSING_JOBS := 2

.PHONY: all netlist logic layout layout-png sim test plots crossings clean

all: netlist logic layout

netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(@D) $*.sch >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# magic reads the script from the project root and writes the GDS itself
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< >$(BUILD)/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; echo "layout of $* was not written"; exit 1; }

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
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

plots:
	python3 doc/plots.py

# the shortest bench of each block, and the mismatch-free calibration, at the crossings of the
# specification's ranges, outside CI
crossings: all
	@mkdir -p $(BUILD)
	set -o pipefail; status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(CROSSING_JOBS) --out $(BUILD)/crossings 2>&1 | tee $(BUILD)/crossings.log || status=$$?; \
	{ echo "Written by 'make crossings' (signoff sim of benches/crossings.toml), schematic and extracted core as configured."; \
	  echo; cat $(BUILD)/crossings.log; } > doc/crossings.txt; \
	exit $$status

layout-png: layout
	python3 doc/layout_png.py
