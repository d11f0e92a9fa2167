# ----------------------------------------------------------------------------
# Makefile : netlists, logic model, tests and sign-off of Lipod
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lipod_ring lipod_trim lipod_header lipod_beat
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM    := build/cosim/lipod_count_cosim.so
LOGIC    := rtl/lipod_count.sv sim/openroad_clkgate.v
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim block odometer crossings test test-tcl test-rtl logic-reset logic-bench signoff clean

all: netlists cosim layout flow routed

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

$(COSIM): $(LOGIC) sim/lipod_count_cosim.v
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall ../../sim/lipod_count_cosim.v $(LOGIC:%=../../%)
	@test -s $@

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# layout draws the core and the beat detector in Magic, writes their LEF
# abstracts and builds their flat LVS schematics. plot renders the committed
# pictures of the layouts into doc/.

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT      := build/layout/lipod_core.gds
LEF         := build/lef/lipod_core.lef
LVS         := build/lvs/lipod_core.spice
CORE_CELLS  := lipod_ring lipod_trim lipod_header
BEAT_LAYOUT := build/layout/lipod_beat.gds
BEAT_LEF    := build/lef/lipod_beat.lef
BEAT_LVS    := build/lvs/lipod_beat.spice

.PHONY: layout lvs plot coupling gradient

layout: $(LAYOUT) $(LEF) $(LVS) $(BEAT_LAYOUT) $(BEAT_LEF) $(BEAT_LVS)

$(LAYOUT) $(LEF) &: layout/lipod_core.tcl layout/primitives.tcl
	@mkdir -p build/layout && rm -f $(LAYOUT) $(LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lipod_core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $(LAYOUT) -a -s $(LEF) || { tail -20 build/layout/magic.log; exit 1; }

$(BEAT_LAYOUT) $(BEAT_LEF) &: layout/lipod_beat.tcl layout/primitives.tcl
	@mkdir -p build/layout && rm -f $(BEAT_LAYOUT) $(BEAT_LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lipod_beat.tcl > build/layout/lipod_beat.log 2>&1 \
	    || { tail -20 build/layout/lipod_beat.log; exit 1; }
	@test -s $(BEAT_LAYOUT) -a -s $(BEAT_LEF) || { tail -20 build/layout/lipod_beat.log; exit 1; }

lvs: $(LVS) $(BEAT_LVS)

$(LVS): tcl/lvs_netlist.tcl spice/lipod_core.spice $(CORE_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/lvs
	tclsh tcl/lvs_netlist.tcl lipod_core $@ $(CORE_CELLS:%=build/xschem/%.spice) spice/lipod_core.spice

$(BEAT_LVS): tcl/lvs_netlist.tcl build/xschem/lipod_beat.spice
	@mkdir -p build/lvs
	tclsh tcl/lvs_netlist.tcl lipod_beat $@ build/xschem/lipod_beat.spice

plot: $(LAYOUT) $(BEAT_LAYOUT)
	$(PYTHON_EXE) layout/lipod_plot.py $(LAYOUT) doc/lipod_core_layout.png
	$(PYTHON_EXE) layout/lipod_plot.py $(BEAT_LAYOUT) doc/lipod_beat_layout.png

# Outside CI: the extracted capacitances between the two rings' nets, and
# the trimmed count at tt under a threshold gradient along and across the
# row (figures kept in doc/coupling.rst and doc/gradient.rst).

coupling: layout
	signoff extract signoff/lipod_core.toml lipod_core
	tclsh tcl/bench/coupling.tcl build/extracted/lipod_core.spice

gradient: netlists cosim layout
	signoff sim sweeps/gradient.toml gradient --corner tt --out build/gradient

# ----------------------------------------------------------------------------
# Datasheet figures
# ----------------------------------------------------------------------------
# Tables and plots of doc/datasheet.rst from one sign-off run of lipod.toml:
# make datasheet LABEL="CI run 2026-12-24". gnuplot is taken from Debian.

RUN   ?= build/signoff/lipod
LABEL ?=

.PHONY: datasheet cpu

datasheet:
	@test -n "$(LABEL)" || { echo "datasheet: LABEL must name the run in $(RUN)"; exit 1; }
	@command -v gnuplot >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox
	tclsh tcl/datasheet.tcl $(RUN) "$(LABEL)" doc/datasheet_figures.rst
	tclsh tcl/plots.tcl $(RUN) "$(LABEL)" doc

# CPU seconds of each transistor bench in the same run, as a README table.

cpu:
	@tclsh tcl/cpu.tcl $(RUN)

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
# It needs the netlists, the cosim library and the drawn core, not the flow.

odometer: netlists cosim layout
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
# Short window against whole beats
# ----------------------------------------------------------------------------
# Outside CI: the trimmed code over the trim search's window and over whole
# beats, on the schematic core. WINDOW_FLAGS= runs it on the drawn core.

WINDOW_FLAGS ?= --schematic

.PHONY: window-check

window-check: netlists cosim layout
	signoff sim sweeps/window.toml window --corner $(CORNER) $(WINDOW_FLAGS) -j 1 --out build/window-check

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all test-tcl test-rtl signoff

test-tcl:
	tclsh tests/all.tcl

test-rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/lipod_count_tb.vvp $(LOGIC) tb/lipod_count_tb.sv
	vvp -n build/rtl/lipod_count_tb.vvp | tee build/rtl/lipod_count_tb.log
	@grep -q ' 0 failed' build/rtl/lipod_count_tb.log

logic-reset:
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/lipod_count_reset_tb.vvp $(LOGIC) tb/lipod_count_reset_tb.sv
	@vvp -n build/rtl/lipod_count_reset_tb.vvp

# ----------------------------------------------------------------------------
# Count logic through the stock flow
# ----------------------------------------------------------------------------
# flow builds the count logic from source with ORFS into build/flow, on two
# cores. The flow bench of signoff/lipod.toml times the routed design at
# each pairing (tclsh tcl/bench/flow.tcl prints the same by hand). flow-detector runs the deck behind the
# detector delays of flow/lipod_count.sdc on the drawn detector's extracted netlist, outside CI.

FLOW_HOME  ?= /opt/orfs/flow
FLOW_WORK  ?= build/flow
FLOW_CORES ?= 2
FLOW_MAKE  := $(MAKE) --no-print-directory -C $(FLOW_HOME) \
              DESIGN_CONFIG=$(CURDIR)/flow/config.mk LIPOD_ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) \
              WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)

FLOW_ODB   := $(FLOW_WORK)/results/sky130hd/lipod_count/base/6_final.odb

.PHONY: flow flow-detector

flow: $(FLOW_ODB)

# The routed count logic on the kit's transistor netlists, with each net's
# wire capacitance from the flow's SPEF, for the power bench. Its ports
# follow bench/logic_routed.cir.

FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/lipod_count/base
ROUTED       := build/flow/lipod_count_routed.spice
CELL_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
ROUTED_PORTS := clk_ref rst_n meas beat_edge beat n[0] n[1] n[2] n[3] n[4] n[5] n[6] n[7] done ovf

.PHONY: routed

routed: $(ROUTED)

$(ROUTED): $(FLOW_ODB) tcl/routed_netlist.tcl
	tclsh tcl/routed_netlist.tcl $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	    $(CELL_KIT)/spice/sky130_fd_sc_hd.spice $(CELL_KIT)/verilog/sky130_fd_sc_hd__blackbox.v \
	    $@ lipod_count_routed "$(ROUTED_PORTS)"

$(FLOW_ODB): rtl/lipod_count.sv spice/lipod_timing.spice $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) finish > $(FLOW_WORK)/orfs.log 2>&1 || { tail -30 $(FLOW_WORK)/orfs.log; exit 1; }

flow-detector: $(BEAT_LAYOUT)
	@mkdir -p build/flow-detector
	signoff extract signoff/lipod_beat.toml lipod_beat
	for corner in ss ff; do \
	    tclsh tcl/block_deck.tcl flow/detector.sp $$corner build/flow-detector/detector_$$corner.sp \
	        build/extracted/lipod_beat.spice || exit 1; \
	done
	cd build/flow-detector && ngspice -b detector_ss.sp > detector_ss.log 2>&1 \
	    && ngspice -b -D fast=1 detector_ff.sp > detector_ff.log 2>&1
	@grep -h '^vdd ' build/flow-detector/detector_ss.log | sed 's/^/ss /'
	@grep -h '^vdd ' build/flow-detector/detector_ff.log | sed 's/^/ff /'
	@! grep -q '^vdd .* edges = 0$$' build/flow-detector/detector_ss.log build/flow-detector/detector_ff.log
	@test "$$(cat build/flow-detector/detector_*.log | grep -c '^vdd .* failures = 0$$')" = 8 \
	    || { echo "flow-detector: a condition did not measure"; exit 1; }

# ----------------------------------------------------------------------------
# Logic bench around the model
# ----------------------------------------------------------------------------
# The bench prints a FAIL line for every failed check and the figure
# failures = K, so only a bench that cannot be built or run stops make.
# The bench is named as the root, so that no model module is elaborated on
# its own. The model's parameters for the bench are in tests/cases.

MODEL_SOURCES := $(sort $(wildcard model/*.sv))

logic-bench:
	@mkdir -p build/rtl
	@iverilog -g2012 -s lipod_logic_tb -o build/rtl/lipod_logic_tb.vvp \
	    $(MODEL_SOURCES) $(LOGIC) tb/lipod_logic_tb.sv
	@vvp -n build/rtl/lipod_logic_tb.vvp +params=tests/cases/logic_model.params

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The model and its sweep testbench are held to Verilator's lint. The model
# itself runs in Icarus inside the model bench (tcl/bench/model.tcl).

MODEL_LINT_SOURCES := $(sort $(wildcard model/*.sv)) $(LOGIC)

.PHONY: model-lint

model-lint:
	verilator --lint-only -Wall --top-module lipod_model $(MODEL_LINT_SOURCES)
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --timing --top-module lipod_model_sweep_tb \
	    $(MODEL_LINT_SOURCES) tb/lipod_model_sweep_tb.sv

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# Only SIGNOFF PASS is signed off. OPEN passes here while every failing item
# stands in signoff/pending. The configurations run side by side, so the
# core alone's long pulling runs overlap the whole circuit's rows; each log
# is printed whole once its run ends. The whole circuit takes every core,
# because it runs on alone for most of an hour once the drawn blocks'
# configurations have ended.

SIGNOFF_JOBS       ?= 3
SIGNOFF_JOBS_lipod ?= 8

signoff: all
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    jobs=$$( [ "$$name" = lipod ] && echo $(SIGNOFF_JOBS_lipod) || echo $(SIGNOFF_JOBS) ); \
	    signoff run $$config -j $$jobs > build/logs/$$name.signoff.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "==== signoff run signoff/$${entry#*:}.toml"; cat build/logs/$${entry#*:}.signoff.log; \
	done; exit $$status

clean:
	rm -rf build
