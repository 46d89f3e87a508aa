# Fixed placement of a design's cells before global placement: each entry of the list
# apc_places (instance, x, y in um of its lower left, orientation), set by the design's
# place.tcl, which sources this file. The cells are FIRM: the placers leave them.
set apc_block [ord::get_db_block]
set apc_dbu [$apc_block getDbUnitsPerMicron]
foreach {name x y orient} $apc_places {
  set inst [$apc_block findInst $name]
  if { $inst == "NULL" } { utl::error FLW 901 "place.tcl: no instance $name" }
  $inst setOrient $orient
  $inst setLocation [expr {round($x * $apc_dbu)}] [expr {round($y * $apc_dbu)}]
  $inst setPlacementStatus FIRM
}
