# ORFS configuration of botla_seq, the gain test's sequencer, on the kit's standard cells.
# Run by flow/seq_flow.tcl (make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/seq_flow).
BOTLA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = botla_seq
export DESIGN_NICKNAME = botla_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BOTLA_ROOT)/rtl/botla_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BOTLA_ROOT)/flow/constraint.sdc
# SDC_FILE is unset when POST_CTS_TCL runs: the constraints are sourced there under this name.
export BOTLA_SDC          = $(BOTLA_ROOT)/flow/constraint.sdc

# Repair at both corners (the platform's slow and fast Liberty), not at typical alone.
export CORNERS = slow fast

# A small fixed die: synthesis gives about 185 cells of 3,100 um2 (33 flops), 38% of the 90 um
# core; the platform's core ring takes the 17.5 um margin, and its TopMetal stripes (75.6 um pitch,
# 13.6 um offset) cross the core.
export DIE_AREA      = 0 0 125 125
export CORE_AREA     = 17.5 17.5 107.5 107.5
export PLACE_DENSITY = 0.55

# The platform's tracks miss the cells' grid: tracks of 0.48 um in x and 0.42 um in y on Metal1 to
# Metal5 and a layer adjustment of 0.3 (flow/make_tracks.tcl, flow/fastroute.tcl), as signoff's
# notes on this platform give them ('signoff help closing').
export MAKE_TRACKS   = $(BOTLA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BOTLA_ROOT)/flow/fastroute.tcl

# Fillers only, no decap cells ('signoff help closing'), placed before detailed routing
# (flow/pre_route.tcl), so that the router's own DRC count covers them too.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BOTLA_ROOT)/flow/pre_route.tcl

# Liberty's fanout limit of 8 binds the tree: leaves of 8 sinks at most, root buffers 100 um apart.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in POST_CTS_TCL, once the port budgets count from the built
# tree; the margin covers the difference between the flow's two-corner session and the sign-off
# timing, one corner at a time.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BOTLA_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

export TNS_END_PERCENT = 100
