# No clock in the block; a virtual clock bounds the paths from the inputs to the outputs. The 8-bit
# carry chain takes up to about 2.7 ns at tt (FAMJ_X1).
current_design adder8
set period 6.0
create_clock -name vclk -period $period
set_input_delay [expr $period * 0.2] -clock vclk [all_inputs]
set_output_delay [expr $period * 0.2] -clock vclk [all_outputs]
set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs]
set_load 0.013 [all_outputs]
