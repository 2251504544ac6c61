# ---------------------------------------------------------------------------
# refbuf_seq.mk  OpenROAD flow settings of the wake-up sequencer
# ---------------------------------------------------------------------------
flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
root_dir := $(abspath $(flow_dir)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME     = refbuf_seq
export DESIGN_NICKNAME = refbuf_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(root_dir)/rtl/refbuf_seq.sv
export SDC_FILE        = $(flow_dir)/refbuf_seq.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and the hook after
# the tree reads the constraints again from this name.
export REFBUF_SEQ_SDC  = $(flow_dir)/refbuf_seq.sdc

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
export NUM_CORES       = 2
export OR_SEED         = 7

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The platform's power ring needs a core of at least 100 um with 20 um
# between core and die, so the core is far larger than the cells need. Its
# edges lie on the site and row grid (0.48 um by 3.78 um), which the tracks
# share.
export DIE_AREA        = 0 0 140.64 147.42
export CORE_AREA       = 20.16 22.68 120.48 124.74

export MAKE_TRACKS     = $(flow_dir)/refbuf_seq_tracks.tcl

# With FASTROUTE_TCL empty, the floorplan applies ROUTING_LAYER_ADJUSTMENT
# to Metal2 to Metal5 in place of the platform's 0.05.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing is repaired in the hook, once the constraints are read again with
# the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(flow_dir)/refbuf_seq_cts.tcl

# ---------------------------------------------------------------------------
# Fill
# ---------------------------------------------------------------------------
# Decap cells are left out because they break rule M1.b.
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL        = 1
