# config.mk: the decoder (rtl/decoder.sv) through the stock OpenROAD-flow-scripts flow on
# ihp-sg13g2 (sg13g2_stdcell), 400 MHz. ORFS reads it as DESIGN_CONFIG; flow/flow.mk runs it.
# Only this file, the SDC and the four Tcl files beside it differ from the stock platform.

FLOW_DECODER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FLOW_PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DECODER_DIR)))

export DESIGN_NAME     = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT_ROOT)/rtl/decoder.sv
export SDC_FILE      = $(FLOW_DECODER_DIR)/constraint.sdc
# SystemVerilog through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# Timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners at once, so
# that repair works on both; Yosys maps on the typical view (the platform's LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: 58 registers and 58 gates from synthesis (3400 um2). 30 % leaves room for the
# repair's buffers and the router for the 60 pins; the platform's 17.5 um core margin holds
# its TopMetal power ring. The die comes out 141 um square. With the lines on the switches'
# gates (constraint.sdc) the routed macro holds 6590 um2 of cells, 61 % of the core: 58
# registers, 55 gates, 31 clock cells and 132 buffers (the lines' output buffers among them,
# buf_8 and buf_16), against 3400 um2 from synthesis.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
# No timing-driven global placement: its rebuffering stops the flow (RSZ-2008, "wire step
# options empty") on t0 and t1, whose 131 and 174 fF its estimate finds beyond any one buffer
# at 80 % of the 0.1 ns limit; the placement-stage repair and the later ones size them instead.
export GPL_TIMING_DRIVEN = 0
export MAKE_TRACKS      = $(FLOW_DECODER_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DECODER_DIR)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaf clusters of 8 at most.
# With 100 um between buffers the H-tree's root drove all 16 leaf buffers (fanout 16); 40 um
# gives it a middle level (fanout 8 at most) and the least latency of 18, 25, 40, 60 and 100.
# Drive 8 and 16 buffers only: the tree's latency is part of every line's delay (0.45 ns
# instead of 0.50 ns at slow with the platform's drive 4 root).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40
export CTS_BUF_LIST     = sg13g2_buf_8 sg13g2_buf_16

# The input budgets follow the tree (constraint.sdc): repair after it in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DECODER_DIR)/post_cts.tcl
export DECODER_SDC  = $(FLOW_DECODER_DIR)/constraint.sdc

# Repair to 50 ps beyond zero: the flow's last slack lies within about 25 ps of sign-off's.
# No SLEW_MARGIN: with one (10 or 20 %) repair_design never ended on this design.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Fill without decap cells, placed before detailed routing (pre_route.tcl): so they are clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DECODER_DIR)/pre_route.tcl

# Other work shares the machine: two threads at most.
export NUM_CORES = 2
