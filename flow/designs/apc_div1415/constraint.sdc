# apc_div1415: the clock is declared virtual (no port), so that the flow's clock-tree
# step finds no clock net to buffer: CLK drives the eight flip-flops' own clock inverters
# directly, as in the flat topology (topologies/div_1415.yaml) the macro must equal.
# The macro's timing is measured on its extracted netlist (the divider bench), not here.
create_clock -name CLK -period 1.0
set_input_delay  0.2 -clock CLK [get_ports {CLK P}]
set_output_delay 0.2 -clock CLK [all_outputs]
set_load 0.005 [all_outputs]
