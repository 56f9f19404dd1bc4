# ----------------------------------------------------------------------------
# config.mk: stock ORFS flow settings for the sequencer
# ----------------------------------------------------------------------------
ONARX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ONARX_ROOT := $(abspath $(ONARX_FLOW)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = onarx_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ONARX_ROOT)/logic/onarx_sequencer.sv
export SDC_FILE           = $(ONARX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(ONARX_FLOW)/make_tracks.tcl

# The Liberty fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL = $(ONARX_FLOW)/fastroute.tcl

# Decap cells are left out of the fill list.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- run
export OR_SEED = 42
