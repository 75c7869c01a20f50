# SAR register at 32 MHz

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The SR latch holds comp_q from the falling edge on. It settles within 9 ns of
# that edge (comparator 8 ns, latch 1 ns), and cannot move before it.
set_input_delay -clock clk -max 24.7 [get_ports {comp_q comp_qb}]
set_input_delay -clock clk -min 15.6 [get_ports {comp_q comp_qb}]

# rst_n is asynchronous and only clears the two release flops.
set_false_path -from [get_ports rst_n]

# Every output must settle within 2.5 ns of the clock edge, which leaves 13.1 ns of
# the high half for the buffer chains (2 ns) and bank settling (9 ns).
set_output_delay -clock clk -max 28.75 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
