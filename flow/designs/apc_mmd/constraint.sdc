# apc_mmd: the clock is declared virtual (no port), so that the flow's clock-tree step
# finds no clock net to buffer: CLK drives stage 1 only, and each later stage is clocked
# by the OUT of the one before (a ripple chain, as the netlist is written). Period: the
# Bluetooth band's top VCO frequency, 4.96 GHz. The divider's timing is measured on its
# extracted netlist (the division proofs), not here.
create_clock -name CLK -period 0.2016
set_input_delay  0.02 -clock CLK [get_ports {CLK P[*]}]
set_output_delay 0.02 -clock CLK [all_outputs]
set_load 0.005 [all_outputs]
