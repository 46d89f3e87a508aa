# Power grid of an apc_sg13g2 block: the cells' 0.40 um Metal1 rails (VSS at the row
# bottom, VDD at the top, shared by mirrored rows) are followed on Metal1 and tied
# together by vertical Metal4 straps, which are also the block's VDD/VSS pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.40} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch $::env(APC_PDN_PITCH) \
  -offset $::env(APC_PDN_OFFSET)
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
