# ==============================================================================
# wake_seq.sdc  Timing constraints of the wake-up sequencer
# ==============================================================================

current_design wake_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# fs and ready feed the level shifters of the analog macro
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# pd is asynchronous to clk and clears every flop at once. It keeps a bound
# on its path to the resets but has no hold check, because only the first
# synchroniser flop sees its release.
set_max_delay -ignore_clock_latency 10 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
