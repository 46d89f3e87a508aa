# apc_div1415: the counter placed as a ring, before global placement (sourced as
# PRE_GLOBAL_PLACE_SKIP_IO_TCL and PRE_GLOBAL_PLACE_TCL, so the pin placer sees it too).
# apc_sdff has D, Q and QB within 6 um of its left edge: flip-flops stacked in one
# column with the same x put Qk right over D(k+1). F1..F4 run down the left column,
# F5..F8 up the right one (right of the taps, 2 sites at x = 26.88); the feedback gate sits
# in the top row over F8 (Q5..Q8 come up the right column), the MODOUT NOR over F1/F2.
# Rows: 0 (y 5.04, N), 1 (FS), 2 (N), 3 (FS), 4 (N); locations in um, lower left.
set apc_places {
  F1 2.88 20.16 MX   F2 2.88 15.12 R0   F3 2.88 10.08 MX   F4 2.88 5.04 R0
  F5 27.84 5.04 R0   F6 27.84 10.08 MX  F7 27.84 15.12 R0  F8 27.84 20.16 MX
  FB 27.84 25.20 R0  MO 6.72 25.20 R0
}
source $::env(PLATFORM_DIR)/place_cells.tcl
