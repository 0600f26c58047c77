# =============================================================================
# Makefile  Builds the netlists, the counter and the benches of tsense
# =============================================================================

SHELL     := /bin/bash
CELLS     := tsense_mirror tsense_ptat tsense_start tsense_legs tsense_ramp tsense_comp tsense_shift
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    := signoff/tsense.toml
LAYOUTS   := tsense_mirror tsense_ptat tsense_start tsense_legs
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# xschem needs its own folder under HOME, and memory undo when runs overlap.
NETLIST    := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
              --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist

SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
LOADED     := $(CELLS:%=build/netlist/loaded/%.spice)

.PHONY: all netlists schematics layout rc plots rtl flow sim check signoff trim-default crossings untrimmed-300 records clean
.DELETE_ON_ERROR:

all: netlists layout rtl

# -----------------------------------------------------------------------------
# Schematics and netlists
# -----------------------------------------------------------------------------

schematics: $(SCHEMATICS)
netlists: $(NETLISTS) $(LOADED)

xschem/%.sch: cells/%.tcl xschem/schematic.tcl
	tclsh xschem/schematic.tcl $< $@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	$(NETLIST) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# The same netlist with the leaf's estimated wire loads, for the models
# configuration. LVS compares the plain one.
build/netlist/loaded/%.spice: build/netlist/%.spice cells/%.tcl xschem/wires.tcl
	@mkdir -p build/netlist/loaded
	tclsh xschem/wires.tcl cells/$*.tcl $< $@

# -----------------------------------------------------------------------------
# Layout of the drawn leaves
# -----------------------------------------------------------------------------

# Magic runs in a folder of its own for each leaf, because it writes the
# generated device cells where it runs.
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$* build/gds
	rm -f $@
	cd build/layout/$* && LAYOUT_GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 build/layout/$*/magic.log; exit 1; }

# Resistance of the wiring in series with R and R_t, outside CI: the PTAT
# leaf and one kit resistor unit extracted with resistance, at every corner
rc: build/gds/tsense_ptat.gds build/gds/rc_unit.gds netlists
	signoff sim extract/ptat_rc.toml rseries --corner tt,ss_cold,ff_hot

build/gds/rc_unit.gds: extract/rc_unit.tcl
	@mkdir -p build/layout/rc_unit build/gds
	rm -f $@
	cd build/layout/rc_unit && LAYOUT_GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "extract/rc_unit.tcl wrote no $@"; tail -20 build/layout/rc_unit/magic.log; exit 1; }

# Pictures of the datasheet: the drawn leaves, drawn by gnuplot from the GDS
# that Magic writes as CIF, and the curves of the last runs of the model
# bench with the counter (make records), of the trim bench at every corner
# and of the untrimmed bench at tt. gnuplot is not part of CI.
PLOTS := build/plots

# --corner holds every row of a bench to the corners named, so the trim
# bench's default_drift row, which belongs to tt, reads as missed at the
# others. The verdicts are not the target's. A run that wrote nothing makes
# plots.tcl fail.
plots: doc/tsense_core.png records
	-signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --out $(PLOTS)/trim
	-signoff sim $(CONFIG) untrimmed --corner tt --out $(PLOTS)/untrimmed
	tclsh scripts/plots.tcl $(RECORDS) $(PLOTS)/trim $(PLOTS)/untrimmed doc

doc/tsense_core.png: $(LAYOUTS:%=build/gds/%.gds) scripts/plot_layout.tcl
	@mkdir -p build/plot
	rm -f $@
	cd build/plot && PLOT_GDS="$(LAYOUTS:%=$(CURDIR)/build/gds/%.gds)" PLOT_PNG=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/plot_layout.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "no picture in $@"; tail -20 build/plot/magic.log; exit 1; }

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Simulation, tests and sign-off
# -----------------------------------------------------------------------------

# Whole macro with the counter, 27 C typical unless TEMP and CORNER are given.
# TEMP is kept out of the recipes' environment, where Icarus and other tools
# take it for the folder of their temporary files.
TEMP   ?= 27
CORNER ?= tt
unexport TEMP

# The whole bench's rows keep their own corners, so function_typ reads as
# missed away from 27 C at tt, and its verdict is not the target's.
sim: all
	-signoff sim $(CONFIG) whole --corner $(CORNER) --at temp=$(TEMP)

check:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

# Block benches at the crossings of the ranges, outside CI
crossings: netlists
	signoff run crossings/crossings.toml

# Untrimmed error over 300 samples at tt, outside CI
untrimmed-300: all
	signoff sim $(CONFIG) untrimmed --corner tt --samples 300

# Full transfer of the model and counter at every corner, outside CI: the
# model bench fits the model at each corner, and the counter counts its osc
# every 1 C from -40 to 85 C with the full window.
RECORDS := build/records

records: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $(RECORDS)
	set -o pipefail; tclsh scripts/transfer.tcl $(RECORDS) tt ss_cold ff_hot | tee $(RECORDS)/transfer.txt

# Default conversion of the untrimmed reading: the two-point coefficients of
# the transistors at the typical corner.
# The run's default_drift row judges the old default, so its verdict is not
# the target's. signoff empties the run folder first, so the coefficients
# file exists only if this run wrote it.
TRIM_RUN := build/signoff/tsense.sim.trim

trim-default: all
	-signoff sim $(CONFIG) trim --corner tt --out $(TRIM_RUN)
	test -s $(TRIM_RUN)/spec/trim/tt/coefficients.tcl
	{ echo "# Generated by make trim-default from the trim bench at tt; do not edit"; \
	  cat $(TRIM_RUN)/spec/trim/tt/coefficients.tcl; } > scripts/trim_default.tcl

# -----------------------------------------------------------------------------
# Counter for d_cosim, and the model
# -----------------------------------------------------------------------------

rtl: rtl/tsense_counter.sv rtl/tsense_model.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tsense_counter.vvp $<
	iverilog -g2012 -P tsense_counter.WINDOW=400 -o build/rtl/tsense_counter_short.vvp $<
	iverilog -g2012 -o build/rtl/tsense_model.vvp rtl/tsense_model.sv

# -----------------------------------------------------------------------------
# Counter through the stock OpenROAD flow
# -----------------------------------------------------------------------------

# The same run as the flow bench of the sign-off, into build/flow
flow:
	tclsh flow/flow.tcl
