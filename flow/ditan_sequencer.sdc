current_design ditan_sequencer

# CLOCK
create_clock -name clock -period 40.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# ASYNCHRONOUS INPUTS
# en and rst_n have no clock of their own. The synchroniser takes en, and every other flop has a
# data input that is low while the clear is released, so only a bound on their delay is needed.
set asynchronous_inputs [get_ports {en rst_n}]
set_input_delay 0 -clock clock $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# The control buffers in ditan_analog take the output delay, also out of the bound on en and rst_n.
set_output_delay 5 -clock clock [get_ports {bias_en start fast ready}]
set_load 0.02 [get_ports {bias_en start fast ready}]
