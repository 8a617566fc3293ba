# katslope build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= /opt/eda/bin/python3
export KLAYOUT_PYTHON
CELLS := $(basename $(notdir $(wildcard xschem/kat_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kat_*.tcl))
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout test unit signoff rules sweep-plot taps resistors choice crossings clean

all: netlists sweep-plot

netlists: $(NETLISTS) $(LVS_NETLISTS) build/kat_decode.spice

# xschem exits 1 with no netlist when HOME has no .xschem or many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LVS compares a drawn block without the estimated wire loads, which only the
# schematic simulation uses and which signoff refuses as ideal elements.
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

build/kat_decode.spice build/kat_decode.v: rtl/kat_decode.sv scripts/synth_decode.tcl
	yosys -q -c scripts/synth_decode.tcl

# LAYOUT
# Each script runs from the project root and writes build/layout/CELL.gds only.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no layout for $<"; exit 1; }

# The extracted ladder with its coupling capacitors moved to ground, for a whole
# circuit on extracted blocks (still pending), because .noise needs ngspice's
# default solver, which stalls on them.
GROUNDED := build/extracted/kat_ladder_grounded.spice

$(GROUNDED): build/layout/kat_ladder.gds build/lvs/kat_ladder.spice scripts/ground_coupling.tcl
	signoff extract signoff/kat_ladder.toml kat_ladder
	tclsh scripts/ground_coupling.tcl build/extracted/kat_ladder.spice VSS $@

# UNIT TESTS AND SIGN-OFF
test: netlists layout unit rules signoff

unit:
	tclsh tests/run.tcl

signoff: netlists layout
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# LAYOUT RULES
# Each GDS is measured in its top cell of the same name. The glob is taken
# when the recipe runs, so layouts written earlier in the same make count.
rules: layout
	@set -- build/layout/*.gds; \
	if [ ! -e "$$1" ]; then echo "rules: no layout in build/layout"; exit 1; fi; \
	for gds in "$$@"; do \
	    echo "rules $$gds"; \
	    figures=$$($(KLAYOUT_PYTHON) layout/rules.py "$$gds" "$$(basename "$$gds" .gds)") || exit 1; \
	    echo "$$figures"; \
	    if echo "$$figures" | grep -q '_margin_um = -'; then echo "rules: $$gds breaks a measured rule"; exit 1; fi; \
	done

# TYPICAL SWEEP WITH A PLOT
sweep-plot: netlists layout
	signoff sim signoff/katslope.toml sweep --corner tt --samples 0
	tclsh scripts/plot_sweep.tcl build/signoff/katslope.sim.sweep/spec/sweep/tt doc/vout_vs_temperature.png

# DESIGN STEPS, outside CI
taps: netlists
	tclsh scripts/design_taps.tcl

resistors:
	signoff sim signoff/katslope.toml resistors --corner tt --samples 0

choice: netlists
	tclsh scripts/choice.tcl build/choice

# Crossings of the locked corners, outside CI; doc/crossings.md holds what they gave.
crossings: netlists layout
	signoff sim signoff/crossings/katslope.toml startup lvlshift buffer core_mismatch stability --corner slow,fast_low --samples 0
	signoff sim signoff/crossings/katslope.toml sweep --corner fast_low,hbt_wcs_res_bcs,hbt_bcs_res_wcs --samples 0

clean:
	rm -rf build
