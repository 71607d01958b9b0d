current_design seq

set period 1666.67
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {clk rstn}]
set outputs [get_ports {bias_en int_rst clk_en ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# en is asynchronous and its release reaches bias_en through two flops, so only recovery is timed
set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports rstn]
set_input_delay -clock clk -min 0 [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

# outputs settle within a quarter period, ahead of the next clk1 phase
set_output_delay -clock clk -max [expr 0.75 * $period] $outputs
set_output_delay -clock clk -min 0 $outputs
