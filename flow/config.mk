# ---------------------------------------------------------------------------
# config.mk    ORFS design configuration of tayra_ctrl
# ---------------------------------------------------------------------------

TAYRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TAYRA_ROOT := $(abspath $(TAYRA_FLOW)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME     = tayra_ctrl
export DESIGN_NICKNAME = tayra_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(TAYRA_ROOT)/rtl/tayra_ctrl.sv
export SDC_FILE           = $(TAYRA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The 125 ns clock leaves wide slack, so ABC maps for area and routing time.
export ABC_AREA = 1

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Both corners are repaired together; the platform's lists serve as they are.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(TAYRA_FLOW)/make_tracks.tcl

# Padding eases pin access on Metal2, where most routing violations start.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_TIMING_DRIVEN                  = 0

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Routing and finish
# ---------------------------------------------------------------------------

export FASTROUTE_TCL = $(TAYRA_FLOW)/fastroute.tcl
export OR_SEED       = 1

# Decap cells inserted after detailed routing leave metal shorts, so only
# plain fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner worst slacks for the flow bench
export POST_FINAL_REPORT_TCL = $(TAYRA_FLOW)/corner_slack.tcl
