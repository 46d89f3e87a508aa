# A hard macro of fixed cells: its netlist is the flat topology's, net for net
# (apportion/macro.py compares them), so the resizer may not split a net with a buffer
# either. (With the gate cells in the library Liberty, repair_design tried to buffer the
# feedback net d1 of apc_div1415 and stopped on the dont_touch load F1/D.)
foreach net [[ord::get_db_block] getNets] {
  $net setDoNotTouch 1
}
