# sequencer on sg13g2_stdcell, stock OpenROAD-flow-scripts

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners repaired at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a core of 100 um at least, so that the stock power ring fits
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in our own hook, which reads the SDC again once
# the tree is built, so that the clock is propagated while repairing.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# tracks on the cells' grid
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# decap cells break Metal1 rules, so fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Timing-driven global placement stops with RSZ-2008 on this block, and the
# resizer repairs after placement anyway.
export GPL_TIMING_DRIVEN = 0
