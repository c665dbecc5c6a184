# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for the decoder
# ---------------------------------------------------------------------------

export DESIGN_NAME     = decoder
export DESIGN_NICKNAME = qsdac_decoder
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------- sources
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/decoder.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow forgets SDC_FILE after placement, so the CTS hook reads this one
export DECODER_SDC = $(DESIGN_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl

# ---------------------------------------------------------------- timing repair
# The tree is built before the SDC's port budgets can count from it, so the
# CTS hook reads the SDC again and repairs there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 applies to the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- finishing
# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES  = 2
