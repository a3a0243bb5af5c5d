current_design sika_cal

# CLOCK
# 20 MHz sample clock, high in hold
create_clock -name clk -period 50.0 -waveform {0 25.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORT BUDGETS
# Counted from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator decides about 1 ns after CLK falls and holds its decision
# through the next hold, so CMP changes 25 to 27 ns after a rising edge.
set_input_delay {*}$outside -max 27.0 [get_ports cmp]
set_input_delay {*}$outside -min 25.0 [get_ports cmp]

# The reset is released in a track phase, as in every bench, and keeps its
# recovery and removal checks. A release at any other instant is safe too,
# because only the lowest bit of the edge count changes at the first edge.
set_input_delay {*}$outside -max 30.0 [get_ports rst_n]
set_input_delay {*}$outside -min 25.0 [get_ports rst_n]

# The trim DAC, the clock generator and READY's user sit behind buffers and
# take the outputs a cycle later.
set_output_delay {*}$outside -max 10.0 [get_ports {trim[*] cal ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {trim[*] cal ready}]
