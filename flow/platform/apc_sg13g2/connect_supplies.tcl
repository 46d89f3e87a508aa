# global_connect skips do-not-touch instances (ODB-0383), so the supply pins of the
# preserved instances are connected here, before the grid, with the mark lifted for
# that one command and set again afterwards.
set insts [[ord::get_db_block] getInsts]
foreach inst $insts { $inst setDoNotTouch 0 }
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach inst $insts { $inst setDoNotTouch 1 }
