# ---------------------------------------------------------------------------
# refbuf_seq.sdc  timing constraints of the wake-up sequencer
# ---------------------------------------------------------------------------
set clk_period 1000.0
set port_bound 10.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# On-chip variation
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------
# Port environment
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------------------
# Asynchronous and static ports
# ---------------------------------------------------------------------------
# EN and RST_N act only through the asynchronous clear. On the first edge
# after its release, every register's D input equals its reset value except
# at the synchroniser first stages en_meta and bias_meta, so recovery and
# removal do not bear on the function. Only a bound of 1 % of the period
# is kept on the release.
set_max_delay -ignore_clock_latency $port_bound -from [get_ports {en rst_n}]

# bias_ok comes from the analog core at any time and enters the two-flop
# synchroniser bias_meta and bias_sync, so only a bound is kept.
set_max_delay -ignore_clock_latency $port_bound -from [get_ports bias_ok]

# WAKE_CYCLES is static while EN is high, and no register takes it before
# en_meta has risen on the first edge after EN.
set_false_path -from [get_ports {wake_cycles[*]}]

# en_a, fast_a and READY go to the analog core, and READY also to the host's
# own synchroniser, so no clock of this block samples them. The bound keeps
# each output within 1 % of the period after the CLK edge that launches it.
set_max_delay $port_bound -to [get_ports {en_a fast_a ready}]
