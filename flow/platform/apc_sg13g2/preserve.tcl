# Keep every instance of the netlist as written: the block exists to place and route
# each row cell, so no resizer step may remove or resize one.
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
}
