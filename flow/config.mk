# seq_wake through the stock ORFS flow ($FLOW_HOME) on sg13g2_stdcell.
# Read by the flow's Makefile as DESIGN_CONFIG; flow/seq_flow.tcl runs it. Paths count from
# this file's folder, so that a copy of the project runs its own files.
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/..)

export DESIGN_NAME = seq_wake
export PLATFORM    = ihp-sg13g2

# The project's own synthesis (flow/synth.tcl, make seq): the netlist that the reset test
# and the supply benches simulate is the one that is placed. The RTL is named for the
# flow's checks only.
export SYNTH_NETLIST_FILES = $(SEQ_ROOT)/build/seq_wake_gates.v
export VERILOG_FILES       = $(SEQ_ROOT)/rtl/seq_wake.sv
export SDC_FILE            = $(SEQ_FLOW_DIR)/seq_wake.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same path under our own name.
export SEQ_SDC             = $(SEQ_FLOW_DIR)/seq_wake.sdc

# Both extreme corners repaired at once (the flow repairs one corner otherwise); the kit's
# 1.08 V 125 C and 1.32 V -40 C libraries bound the macro's 1.08 to 1.32 V and 0 to 70 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# 35 cells, about 700 um2. The platform's grid (flow's pdn.tcl) puts its TopMetal1 straps
# 13.6 um in and 40 um apart, so the core must be 54 um wide and high at least: 20 % of a square
# core gives 59 um.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.5

# Fill only: a decap cell is a thin-oxide capacitor between the rails, whose gate leakage
# would add to the supply current (the plan's budgets: no decap fill). The fill goes in
# before detailed routing (flow/fill.tcl), where the router sees its rails.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQ_FLOW_DIR)/fill.tcl
# The project's synthesis list (flow/synth.tcl) besides the platform's: no clock gates,
# scan flops, latches, tristate drivers or decaps from the repair steps either.
export DONT_USE_CELLS += sg13g2_sdf* sg13g2_dlh* sg13g2_dll* sg13g2_ebufn_* sg13g2_einvn_* \
                         sg13g2_decap_*

# Clock tree: the library's fanout limit of 8 binds the tree too, so leaves of 8 sinks at
# most, and buffers at 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree with the SDC read again (flow/post_cts.tcl) instead of the
# stock repair inside CTS; hold repaired to 100 ps beyond zero.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5) and a
# global-routing adjustment of 0.3, as signoff's closing notes give for ihp-sg13g2.
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
