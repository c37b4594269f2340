current_design alfin_logic

set period 500
create_clock -name clk -period $period [get_ports clk]

# 5% derate on cells and nets, early and late, at both corners of the flow
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# q, the latch's decision: it moves a few ns after the falling edge (lclk starts the
# latch) and holds until the next one; the logic takes it on the rising edge
set_input_delay -clock clk -clock_fall -max [expr {0.2 * $period}] [get_ports q]
set_input_delay -clock clk -clock_fall -min 0 [get_ports q]

# the analog side's switches, plates and the outputs to the user, 20% of the period
set outputs [get_ports {wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk bit ready fail}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# enable is asynchronous: it clears the registers at once and is taken into the clock
# domain by a two-register synchroniser, so it keeps a bound but no hold or removal check.
# The input delay only gives it a clock for check_setup; the bound replaces the check
set_input_delay -clock clk 0 [get_ports enable]
set_max_delay [expr {0.1 * $period}] -from [get_ports enable]
set_false_path -hold -from [get_ports enable]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
