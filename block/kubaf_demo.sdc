# KUBAF demonstrator: no clock in the block; a virtual clock bounds the paths from the inputs to
# the outputs, so that the flow times them. The 4-bit carry chains take up to about 1.2 ns at tt.
current_design kubaf_demo
set period 4.0
create_clock -name vclk -period $period
set_input_delay [expr $period * 0.2] -clock vclk [all_inputs]
set_output_delay [expr $period * 0.2] -clock vclk [all_outputs]
set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs]
set_load 0.013 [all_outputs]
