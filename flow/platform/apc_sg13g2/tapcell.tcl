# apc_tap (CORE WELLTAP: closed ptap1 and ntap1 rings) in every row, for the tapless
# cells; ringed cells tie their own wells. No endcaps: row ends need none.
tapcell -distance $::env(APC_TAP_DISTANCE) -tapcell_master apc_tap \
  -halo_width_x $::env(APC_MACRO_HALO) -halo_width_y $::env(APC_MACRO_HALO)
