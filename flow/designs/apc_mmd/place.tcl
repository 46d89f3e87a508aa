# apc_mmd: the 2/3 cells placed before global placement (sourced as
# PRE_GLOBAL_PLACE_SKIP_IO_TCL and PRE_GLOBAL_PLACE_TCL, so the pin placer sees them).
# The fast end first (reports/mmd.md gives the routed lengths): in row 0 the output
# buffer, then stages 1 and 2, both mirrored (MY: a 2/3 cell's CLK pin is at its right
# edge, OUT and MODIN at its left), so that stage 1's OUT meets stage 2's CLK and stage 2's
# MODOUT stage 1's MODIN across their common edge, stage 1's CLK and MODOUT face the CLK
# port and the buffer. Rows 1 and 2: the static stages 3 and 4, stage 4 mirrored so that
# its CLK and MODOUT lie over stage 3's OUT and MODIN; the macro fills rows 3-9
# (macro.tcl), its CLK and MODOUT pins on its left edge. The tap cell of rows 0 and 2
# sits at x = 68.16.
# Rows: 0 (y 5.04, N), 1 (FS), 2 (N); locations in um, lower left.
set apc_places {
  BO 2.88 5.04 R0   S1 6.72 5.04 MY   S2 26.40 5.04 MY
  S3 2.88 10.08 MX  S4 2.88 15.12 MY
}
source $::env(PLATFORM_DIR)/place_cells.tcl
