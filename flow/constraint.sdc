# ==============================================================================
# constraint.sdc   Sequencer timing at 20 MHz
# ==============================================================================

current_design bba_sequencer

# Clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# en clears every register at once. On its release only the first synchroniser
# stage has a 1 at its input, so paths from en are not timed.
set_false_path -from [get_ports en]

# gain is set while en is low and held while the macro runs
set_false_path -from [get_ports gain*]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# ready can be sampled by the system logic on clk. pd_b, fs, g24 and g18 drive
# the analog switch buffers and get the same budget. The load is a buffer input
# and about 200 um of wire.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]
