# seq timing, 20 MHz
current_design seq

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# inputs and outputs against the chip's 1.8 V logic, a fifth of the period each
set_input_delay [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# on-chip variation: 5 % each way on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
