# ---------------------------------------------------------------------------
# refbuf_seq_cts.tcl  timing repair after clock tree synthesis
# ---------------------------------------------------------------------------
# The constraints are read again with the tree built, so that the clock is
# propagated while setup and hold are repaired.
set ::clock_tree_built 1
read_sdc $::env(REFBUF_SEQ_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
