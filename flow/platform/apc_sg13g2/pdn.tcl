# Power grid of an apc_sg13g2 block: the cells' 0.40 um Metal1 rails (VSS at the row
# bottom, VDD at the top, shared by mirrored rows) are followed on Metal1 and tied
# together by vertical Metal4 straps, which are also the block's VDD/VSS pins.
# A block that places a hard macro of ours (apc_div1415 in apc_mmd): the core's Metal4
# straps stop at the macro, whose own VDD/VSS pins are Metal4 straps; horizontal Metal5
# straps run over the whole core (the macro leaves Metal5 free), joined to the core's
# Metal4 and to the macro's pins, and are the block's pins instead (a parent reaches
# them from above).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

set apc_macros [find_macros]
define_pdn_grid -name {grid} -voltage_domains {CORE} \
  -pins [expr {[llength $apc_macros] ? {Metal5} : {Metal4}}]
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.40} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch $::env(APC_PDN_PITCH) \
  -offset $::env(APC_PDN_OFFSET)
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
if { [llength $apc_macros] } {
  add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.20} -pitch $::env(APC_PDN_M5_PITCH) \
    -offset $::env(APC_PDN_M5_OFFSET)
  add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
  define_pdn_grid -name {macros} -macro -voltage_domains {CORE} \
    -cells [lsort -unique [lmap m $apc_macros {[$m getMaster] getName}]]
  add_pdn_connect -grid {macros} -layers {Metal4 Metal5}
}
