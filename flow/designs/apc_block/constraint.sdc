# apc_block: clk clocks the divider chain (the ripple stages are clocked by the
# outputs before them: generated clocks are not declared, the chain is timed
# stage by stage by its own Liberty arcs); a virtual clock times the port-to-port paths.
create_clock -name clk -period 0.5 [get_ports clk]
create_clock -name vclk -period 2.0
set_input_delay  0.2 -clock vclk [get_ports {a[*]}]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
