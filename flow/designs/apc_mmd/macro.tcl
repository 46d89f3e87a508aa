# apc_mmd: the 14/15 macro (S5) over rows 3-9 at the core's right edge (sourced as
# MACRO_PLACEMENT_TCL). Its origin on the site and track grid, so its pins lie on tracks.
place_macro -macro_name S5 -location {21.12 20.16} -orientation R0
