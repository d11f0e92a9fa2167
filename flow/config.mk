# ----------------------------------------------------------------------------
# config.mk : ORFS design configuration of the count logic
# ----------------------------------------------------------------------------
# Read by the flow target of the project's Makefile, which sets LIPOD_ROOT.

export LIPOD_ROOT

export DESIGN_NAME     = lipod_count
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(LIPOD_ROOT)/rtl/lipod_count.sv
export SDC_FILE        = $(LIPOD_ROOT)/flow/lipod_count.sdc

# OPENROAD_CLKGATE becomes the platform's latch clock gate only with this
# define; without it the flow's map file passes the clock straight through.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Both Liberty files come from spice/lipod_timing.spice. The flow repairs
# at both at the slow pairing's period, which binds setup, and the flow
# bench then times each pairing at its own period on the routed design.

PAIRING     := tclsh $(LIPOD_ROOT)/flow/pairing.tcl
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export LIPOD_PAIRING          = ss
export CORNERS                = slow fast
export SLOW_LIB_FILES        := $(LIBERTY_DIR)/$(shell $(PAIRING) ss liberty).lib
export FAST_LIB_FILES        := $(LIBERTY_DIR)/$(shell $(PAIRING) ff liberty).lib
export ABC_CLOCK_PERIOD_IN_PS := $(shell $(PAIRING) ss period_ps)

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# The reference clock runs through every measurement, so its tree is built
# from clkbuf_2 without dummy loads. The stock list gave five clkbuf_16 for
# 49 sinks, which took about 0.2 mW of the count logic's 0.7 mW at tt.
export CTS_ARGS = -buf_list sky130_fd_sc_hd__clkbuf_2 -sink_clustering_enable \
                  -sink_clustering_size 50 -sink_clustering_max_diameter 200 \
                  -dont_use_dummy_load -repair_clock_nets

# The port delays count from the clk_ref port, not from the tree's mean
# arrival, so the stock repair after the tree serves and the constraints
# need not be read again there.

# conb_1 beside some cells breaks the kit's npc.2 rule, so it is padded
# before every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(LIPOD_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LIPOD_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(LIPOD_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(LIPOD_ROOT)/flow/padding.tcl
