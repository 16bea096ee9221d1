# boot15 block constraints

# Time every chain from port to port against a virtual clock
create_clock -period 20.0 -name vclk
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]

# Drive the inputs from buf_4 and load each output with one buf_4 input and its pad wire
set_driving_cell -lib_cell buf_4 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
