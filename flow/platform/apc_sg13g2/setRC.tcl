# Per-layer and wire RC: the same metal stack as the kit's cells, so the ihp-sg13g2
# platform's correlated values apply; read where they lie in ORFS, not copied.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
