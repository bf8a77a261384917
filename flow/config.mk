# sar_seq through the stock OpenROAD-flow-scripts flow, platform ihp-sg13g2.
# Read by flow/run.sh (make -C $FLOW_HOME DESIGN_CONFIG=this file).
export DESIGN_NAME     = sar_seq
export DESIGN_NICKNAME = sar_seq
export PLATFORM        = ihp-sg13g2

export FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES      = $(FLOW_SRC)/../rtl/sar_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/sar_seq.sdc

# Slow and fast corners repaired in one run (signoff help closing).
export CORNERS = slow fast

# About 150 cells: a small core at low density routes cleanly.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Hold repaired with some margin at both corners.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 binds the clock tree too (signoff help closing):
# at a buffer distance of 100 um the root buffer drove 16 here. At 30, 50 and
# 70 no pin is over the limit (report_check_types in flow_sta_*.rpt), with a
# clock tree of 11.5, 7.5 and 5.5 uW: 70 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 70

# No decap cells among the fillers (signoff help closing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid and a layer adjustment of 0.3 (signoff help closing).
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# The flow's metal fill (the platform's fill.json): it meets TopMetal1's and
# TopMetal2's density; the Activ, GatPoly and Metal1-5 density rules stay
# open on a block this small (6_drc.lyrdb).
export USE_FILL = 1
