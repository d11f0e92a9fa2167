# ----------------------------------------------------------------------------
# Makefile : netlists, logic model, tests and sign-off of Lipod
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lipod_ring lipod_trim lipod_header lipod_beat
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM    := build/cosim/lipod_count_cosim.so
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim block odometer crossings test test-tcl test-rtl logic-reset signoff clean

all: netlists cosim layout

# ----------------------------------------------------------------------------
# Leaf cell netlists
# ----------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem folder, and runs
# started together can cut a netlist short unless undo is kept in memory.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.ends' $@ || { echo "netlist $@ is cut short"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Count logic for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): rtl/lipod_count.sv sim/lipod_count_cosim.v
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall ../../sim/lipod_count_cosim.v ../../rtl/lipod_count.sv
	@test -s $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# layout draws the core in Magic and builds its flat LVS schematic. plot
# renders the committed picture of the layout into doc/.

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT     := build/layout/lipod_core.gds
LVS        := build/lvs/lipod_core.spice
CORE_CELLS := lipod_ring lipod_trim lipod_header

.PHONY: layout lvs plot

layout: $(LAYOUT) $(LVS)

$(LAYOUT): layout/lipod_core.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lipod_core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

lvs: $(LVS)

$(LVS): tcl/lvs_netlist.tcl spice/lipod_core.spice $(CORE_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/lvs
	tclsh tcl/lvs_netlist.tcl lipod_core $@ $(CORE_CELLS:%=build/xschem/%.spice) spice/lipod_core.spice

plot: $(LAYOUT)
	$(PYTHON_EXE) layout/lipod_plot.py $(LAYOUT) doc/lipod_core_layout.png

# ----------------------------------------------------------------------------
# Block testbenches
# ----------------------------------------------------------------------------
# Design-time decks, outside CI: make block BLOCK=ring CORNER=ss

BLOCK  ?= ring
CORNER ?= tt
BLOCK_CELLS_ring   := lipod_ring lipod_trim
BLOCK_CELLS_header := lipod_header
BLOCK_CELLS_beat   := lipod_beat

block: netlists
	tclsh tcl/block_deck.tcl bench/blk_$(BLOCK).sp $(CORNER) build/blocks/$(BLOCK)_$(CORNER).sp \
	    $(BLOCK_CELLS_$(BLOCK):%=build/xschem/%.spice)
	cd build/blocks && ngspice -b $(BLOCK)_$(CORNER).sp | tee $(BLOCK)_$(CORNER).log

# ----------------------------------------------------------------------------
# Main job at the typical corner
# ----------------------------------------------------------------------------
# Trim, N1, a 1 % aging step on the stress ring, N2 and the conversion.

odometer: all
	@tclsh tcl/odometer.tcl

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
# Outside CI: each block's shortest bench beyond the three corners, with
# the figures kept in doc/crossings.rst.

CROSSINGS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high,rails_stress_low,rails_stress_high,rails_equal

crossings: all
	signoff sim sweeps/crossings.toml ring function powerdown --corner $(CROSSINGS) --out build/crossings

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all test-tcl test-rtl signoff

test-tcl:
	tclsh tests/all.tcl

test-rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/lipod_count_tb.vvp rtl/lipod_count.sv tb/lipod_count_tb.sv
	vvp -n build/rtl/lipod_count_tb.vvp | tee build/rtl/lipod_count_tb.log
	@grep -q ' 0 failed' build/rtl/lipod_count_tb.log

logic-reset:
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/lipod_count_reset_tb.vvp rtl/lipod_count.sv tb/lipod_count_reset_tb.sv
	@vvp -n build/rtl/lipod_count_reset_tb.vvp

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# Only SIGNOFF PASS is signed off. OPEN passes here while every failing item
# stands in signoff/pending.

signoff: all
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
