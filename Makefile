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
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kat_*.tcl))
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists schematic-equivalence layout test unit signoff rules sweep-plot taps resistors choice crossings clean \
	plots slope-plot deviation-plot margin-plot startup-plot noise-plot psrr-plot layout-pictures model-sweep symbol-picture psrr-paths datasheet-rows

all: netlists sweep-plot

netlists: $(NETLISTS) build/kat_decode.spice build/model/kat_ref.osdi

# xschem exits 1 with no netlist when HOME has no .xschem or many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The schematics of aafddac are the last grid drawings, with a label on every pin.
DRAWN_CELLS := kat_amp kat_buffer kat_core kat_lvlshift kat_lvlshift_on kat_startup

schematic-equivalence:
	tclsh scripts/schematic_equivalence.tcl build/schematic_equivalence aafddac $(DRAWN_CELLS)

build/kat_decode.spice build/kat_decode.v: rtl/kat_decode.sv scripts/synth_decode.tcl
	yosys -q -c scripts/synth_decode.tcl

# MODEL
build/model/kat_ref.osdi: model/kat_ref.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# Each script runs from the project root and writes build/layout/CELL.gds only.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no layout for $<"; exit 1; }

# EXTRACTED NETLISTS OF THE WHOLE CIRCUIT
# signoff/katslope.toml simulates kat_core and kat_ladder from these copies of
# signoff's extraction. kat_core's npn13G2 units get selft=0 back, as in the
# schematic: with the kit card's thermal node the first Newton step of the
# whole circuit reads NaN. Its dummy units, every terminal on VSS, become
# stand-ins that keep their mismatch draws: with them no operating point
# converged by direct Newton. The ladder's
# coupling capacitors move to ground, because .noise needs ngspice's default
# solver, which stalls on them.
SIM_EXTRACTED := build/extracted/kat_core_sim.spice build/extracted/kat_ladder_grounded.spice

build/extracted/kat_core_sim.spice: build/layout/kat_core.gds build/xschem/kat_core.spice scripts/no_selfheat.tcl scripts/dummy_bipolars.tcl scripts/rewrite.tcl
	signoff extract signoff/kat_core.toml kat_core
	tclsh scripts/no_selfheat.tcl build/extracted/kat_core.spice build/extracted/kat_core_selft.spice
	tclsh scripts/dummy_bipolars.tcl build/extracted/kat_core_selft.spice $@

build/extracted/kat_ladder_grounded.spice: build/layout/kat_ladder.gds build/xschem/kat_ladder.spice scripts/ground_coupling.tcl scripts/rewrite.tcl
	signoff extract signoff/kat_ladder.toml kat_ladder
	tclsh scripts/ground_coupling.tcl build/extracted/kat_ladder.spice VSS $@

# UNIT TESTS AND SIGN-OFF
# The rule script runs on one core per layout beside the sign-off runs, and
# its figures are printed once both have ended; either failing fails the test.
test: netlists layout unit $(SIM_EXTRACTED)
	@mkdir -p build; \
	$(MAKE) --no-print-directory rules > build/rules.log 2>&1 & rules=$$!; \
	$(MAKE) --no-print-directory signoff; signoff_status=$$?; \
	wait $$rules; rules_status=$$?; \
	cat build/rules.log; \
	if [ $$rules_status -ne 0 ]; then echo "test: make rules failed"; fi; \
	[ $$signoff_status -eq 0 ] && [ $$rules_status -eq 0 ]

unit:
	tclsh tests/run.tcl

signoff: netlists layout $(SIM_EXTRACTED)
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# LAYOUT RULES
# Each GDS is measured in its top cell of the same name, all at once, since
# each takes minutes on one core. The glob is taken when the recipe runs, so
# layouts written earlier in the same make count.
rules: layout
	@set -- build/layout/*.gds; \
	if [ ! -e "$$1" ]; then echo "rules: no layout in build/layout"; exit 1; fi; \
	rm -rf build/rules; mkdir -p build/rules; \
	for gds in "$$@"; do \
	    cell=$$(basename "$$gds" .gds); \
	    ( $(KLAYOUT_PYTHON) layout/rules.py "$$gds" "$$cell" > build/rules/$$cell.txt 2>&1; \
	      echo $$? > build/rules/$$cell.status ) & \
	done; \
	wait; \
	for gds in "$$@"; do \
	    cell=$$(basename "$$gds" .gds); \
	    echo "rules $$gds"; cat build/rules/$$cell.txt; \
	    if [ "$$(cat build/rules/$$cell.status)" != 0 ]; then echo "rules: layout/rules.py failed on $$gds"; exit 1; fi; \
	    if grep -q '_margin_um = -' build/rules/$$cell.txt; then echo "rules: $$gds breaks a measured rule"; exit 1; fi; \
	done

# TYPICAL SWEEP WITH A PLOT
sweep-plot: netlists layout $(SIM_EXTRACTED)
	signoff sim signoff/katslope.toml sweep --corner tt --samples 0
	tclsh scripts/plot_sweep.tcl build/signoff/katslope.sim.sweep/spec/sweep/tt doc/vout_vs_temperature.png

# DATASHEET PLOTS
# RUN is the spec folder of a katslope sign-off run, for example
# build/signoff/katslope/spec, and RUN_NAME names that run in every plot
# (RUN_NAME="CI run of 7badd8d"). datasheet-rows writes the rows table of
# doc/datasheet.md from the same run.
PLOT := tclsh scripts/plots.tcl

plots: slope-plot deviation-plot margin-plot startup-plot noise-plot psrr-plot

datasheet-rows:
	tclsh scripts/datasheet_rows.tcl "$(RUN)" "$(RUN_NAME)" doc/datasheet.md

slope-plot:
	$(PLOT) slope "$(RUN)" "$(RUN_NAME)" doc/slope_vs_code.png

deviation-plot:
	$(PLOT) deviation "$(RUN)" "$(RUN_NAME)" doc/line_deviation_vs_code.png

margin-plot:
	$(PLOT) margin "$(RUN)" "$(RUN_NAME)" doc/phase_margin_vs_code.png

startup-plot:
	$(PLOT) startup "$(RUN)" "$(RUN_NAME)" doc/startup.png

noise-plot:
	$(PLOT) noise "$(RUN)" "$(RUN_NAME)" doc/noise_density.png

psrr-plot:
	$(PLOT) psrr "$(RUN)" "$(RUN_NAME)" doc/psrr_vs_frequency.png

# LAYOUT PICTURES
# Each GDS in build/layout, in the kit's layer colours, named in the caption
# by LAYOUT_NAME (by default the commit that make runs on).
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null)
LAYOUT_NAME ?= $(if $(COMMIT),make layout on commit $(COMMIT))

layout-pictures: layout
	@set -- build/layout/*.gds; \
	if [ ! -e "$$1" ]; then echo "layout-pictures: no layout in build/layout"; exit 1; fi; \
	for gds in "$$@"; do \
	    $(KLAYOUT_PYTHON) scripts/layout_picture.py "$$gds" $(LAYER_PROPERTIES) "$(LAYOUT_NAME)" \
	        doc/layout_$$(basename "$$gds" .gds).png || exit 1; \
	done

# SYMBOL PICTURE, outside CI
# xschem writes SVG without a display, and ImageMagick turns it into the PNG.
symbol-picture: xschem/katslope.sym
	@mkdir -p build/symbol $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --svg --plotfile build/symbol/katslope.svg $<
	convert -density 60 -background white -flatten build/symbol/katslope.svg doc/katslope_symbol.png

# MODEL RECORD, outside CI
# Every code of the model on a 1 C grid at typical, with parameters from its own block runs.
model-sweep: netlists layout $(SIM_EXTRACTED)
	signoff sim signoff/design/katslope.toml model_sweep --corner tt --samples 0

# DESIGN STEPS, outside CI
taps: netlists
	tclsh scripts/design_taps.tcl

resistors:
	signoff sim signoff/katslope.toml resistors --corner tt --samples 0

choice: netlists
	tclsh scripts/choice.tcl build/choice

# Crossings of the locked corners, outside CI; doc/crossings.md holds what they gave.
# slow_high is the slow corner at the supply's other end, 3.6 V; CI runs slow itself.
crossings: netlists layout $(SIM_EXTRACTED)
	signoff sim signoff/crossings/katslope.toml startup lvlshift buffer core_mismatch stability psrr code_change --corner slow_high,fast_low --samples 0
	signoff sim signoff/crossings/katslope.toml sweep --corner slow_high,fast_low,hbt_wcs_res_bcs,hbt_bcs_res_wcs --samples 0

# Supply rejection broken into its paths at codes 0 and 15, outside CI
psrr-paths: netlists layout $(SIM_EXTRACTED)
	signoff sim signoff/design/katslope.toml psrr_paths --corner $(or $(CORNER),tt) --samples 0

clean:
	rm -rf build
