current_design siblna_cal

create_clock -name CAL_CLK -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CAL_CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CAL_CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CAL_CLK]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CAL_CLK]

# cmp is launched by the falling edge, because the comparator decides while
# CAL_CLK is low and its SR latch holds the result through the rising edge
set_input_delay {*}$outside -clock_fall -max 20 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# rst_n is asynchronous, and is bounded here so that recovery and removal are
# timed at the synchroniser's flops
set_input_delay {*}$outside -max 20 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# the trim DAC and replica take 40 ns to settle before the comparator
# evaluates at the falling edge, so the code must be out 10 ns after the rising edge
set_output_delay {*}$outside -max 90 [get_ports {code[*] cal_en done}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] cal_en done}]
