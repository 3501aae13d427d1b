# ============================================================================
# Makefile    Build, run and test the lucsac read column
# ============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := lucsac_bitcell lucsac_colpre lucsac_header lucsac_core lucsac_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/lucsac.toml
CONFIGS  := signoff/lucsac.toml signoff/lucsac_core.toml signoff/lucsac_wake.toml

.PHONY: all netlists rtl layout rules png run test pytest signoff crossings clean
.DELETE_ON_ERROR:

GENERATED := spice/lucsac_array.sp benches/system_stimulus.sp \
             benches/column_ic.sp benches/array_ic.sp \
             xschem/lucsac_core.sch

all: netlists rtl layout $(GENERATED)

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbol missing"; rm -f $@; exit 1; }

spice/lucsac_array.sp: scripts/gen_array.py
	python3 $< > $@

xschem/lucsac_core.sch: scripts/gen_leaf.py
	python3 $< xschem

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# The drawn core is checked against the core's netlist less its estimated
# wire loads, which extraction replaces
build/xschem/lucsac_core_drawn.spice: build/xschem/lucsac_core.spice
	grep -v cparasitic $< > $@

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lucsac_core.mag build/xschem/lucsac_core_drawn.spice

# Magic also leaves a cell per kit device in the folder, which the
# flattened core no longer uses
build/layout/lucsac_core.mag: layout/lucsac_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/lucsac_core.tcl > magic.log 2>&1 \
	    || { cat magic.log; exit 1; }
	@test -s $@ && test -s build/layout/lucsac_core.gds

# the project's own measure of LU.b and the wide-metal spacing rules
rules: layout
	python3 layout/kit_rules.py build/layout/lucsac_core.gds

# The picture is committed, so it is rebuilt only on request
png: layout
	python3 layout/lucsac_core_png.py build/layout/lucsac_core.gds doc/lucsac_core_layout.png

# ----------------------------------------------------------------------------
# Generated bench parts
# ----------------------------------------------------------------------------

benches/system_stimulus.sp: scripts/gen_system.py lucsac/sequence.py
	python3 $< > $@

benches/column_ic.sp: scripts/gen_ic.py
	python3 $< xcol.xarray > $@

benches/array_ic.sp: scripts/gen_ic.py
	python3 $< xarray > $@

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------

rtl: build/cal.vvp build/cal_vl/lucsac_cal_vl.so

# The logic stops its clock with the kit's clock gate. Icarus cannot read
# the kit's whole cell library (edge-sensitive ifnone paths), so that one
# cell is taken out of it.
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
KIT_UDP     := $(KIT_VERILOG)/sg13g2_udp.v
CLOCK_GATE  := build/rtl/sg13g2_lgcp_1.v
CAL_RTL     := rtl/lucsac_cal.sv $(CLOCK_GATE) $(KIT_UDP)

$(CLOCK_GATE): $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p build/rtl
	awk '/^`timescale/ { scale = $$0 } \
	     /^module sg13g2_lgcp_1 / { print scale; copy = 1 } \
	     copy { print } /^endmodule/ { copy = 0 }' $< > $@
	@grep -q '^module sg13g2_lgcp_1 ' $@ || { echo "no sg13g2_lgcp_1 in $<"; exit 1; }

# Icarus build, for the logic tests
build/cal.vvp: rtl/lucsac_cal.sv $(CLOCK_GATE)
	@mkdir -p build
	iverilog -g2012 -Wall -s lucsac_cal -o $@ $(CAL_RTL)

# d_cosim runs the Verilator build, because an Icarus simulation can run
# only once in an ngspice process and the benches reset between transients
build/cal_vl/lucsac_cal_vl.so: rtl/lucsac_cal_vl.v rtl/lucsac_cal.sv $(CLOCK_GATE)
	@rm -rf build/cal_vl && mkdir -p build/cal_vl
	cd build/cal_vl && ngspice vlnggen -- --top-module lucsac_cal_vl -Wno-fatal \
	    $(CURDIR)/rtl/lucsac_cal_vl.v $(CURDIR)/rtl/lucsac_cal.sv \
	    $(CURDIR)/$(CLOCK_GATE) $(KIT_UDP) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cal_vl/vlnggen.log; exit 1; }

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

run: all
	signoff sim $(CONFIG) system --corner tt

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, each with its own log, which is
# printed once all are done. Any one failing fails the target.
signoff: all
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

test: all pytest rules signoff

# Crossings that the five corners leave out, each block's shortest bench
# once: slow at high supply and cold, fast at low supply and hot, slow at
# low supply and hot, fast at high supply and cold, and the slow and fast
# MOS corners against the opposite resistor and capacitor corners. The
# corners are in signoff/crossings.toml. Too long for CI; doc/design_notes.rst
# keeps the results.
CROSSINGS := ss_high_cold,ff_low_hot,ss_low_hot,ff_high_cold,ss_cold_passive_bcs,ff_hot_passive_wcs
JOBS      ?= 4

crossings: all
	rm -rf build/crossings
	signoff sim signoff/crossings.toml read powerdown offset --corner $(CROSSINGS) \
	    --samples 2 -j $(JOBS) --out build/crossings

clean:
	rm -rf build
