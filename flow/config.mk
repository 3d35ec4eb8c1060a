# sequencer (rtl/sequencer.sv) through the stock OpenROAD-flow-scripts, platform ihp-sg13g2.
# Read by the flow's Makefile as DESIGN_CONFIG; flow/seq_flow.sh gives WORK_HOME under build/.

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# This folder, whatever copy of the project the flow is run from.
IMPROX_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
IMPROX_ROOT := $(patsubst %/,%,$(dir $(IMPROX_FLOW)))

export VERILOG_FILES      = $(IMPROX_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(IMPROX_FLOW)/sequencer.sdc
# SystemVerilog casts and functions: the slang front end.
export SYNTH_HDL_FRONTEND = slang
# 17 registers and a 6-bit count: area mapping, the clock is 520.833 ns.
export ABC_AREA                = 1
export ABC_CLOCK_PERIOD_IN_PS  = 520833

# Repair at both library corners, not at the typical one alone.
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# 120 cells from synthesis, 145 after repair: 40 % of a core of 66 um a side, inside the
# stock ring's margin of 17.5 um.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, root buffers
# every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' pin grid (0.48 um across, 0.42 um up) and a lighter layer adjustment.
export MAKE_TRACKS   = $(IMPROX_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(IMPROX_FLOW)/fastroute.tcl

# Fillers only: no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
