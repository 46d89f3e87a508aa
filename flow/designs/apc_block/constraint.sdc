# apc_block is combinational: a virtual clock times the port-to-port paths.
create_clock -name vclk -period 2.0
set_input_delay  0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
