# correction stage at 400 MS/s
current_design correction

create_clock -name clk -period 2.5 [get_ports clk]

# The clock counts as propagated once the tree is built, in the flow's later steps and in
# every timing run of the routed block.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on cells and nets, early and late, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decisions
# The latches settle 0.167 ns after the clock edge at the earliest (fast_hot, 150 mV input)
# and 0.8 ns at the latest. The minimum has to stand here, or hold against the clock tree's
# insertion delay is never checked.
set_input_delay -clock clk -min 0.167 [get_ports d*]
set_input_delay -clock clk -max 0.8 [get_ports d*]

# reset
# rst_n is asserted and released without regard to the clock. A release that the registers
# see on different edges only spoils the first codes after reset, so we bound the path to one
# period and drop its removal check. The input delay only gives the port its clock.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# corrected code
# The acquisition memory samples code and flag on the same clock. We leave it 0.5 ns for its
# setup time and wiring, and hold the outputs 0.2 ns past the edge for its hold time and skew.
set_output_delay -clock clk -max 0.5 [all_outputs]
set_output_delay -clock clk -min -0.2 [all_outputs]
