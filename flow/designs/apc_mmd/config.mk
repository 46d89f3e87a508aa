# apc_mmd, the multi-modulus divider (224..255), on the apc_sg13g2 platform
# (flow/platform/apc_sg13g2): four 2/3 row cells and the 14/15 hard macro apc_div1415.
# apportion/mmd.py runs it (through apportion/block.py); to run it alone (after
# `python -m apportion build` and `python -m apportion.macro apc_div1415`):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/designs/apc_mmd/config.mk \
#        WORK_HOME=build/flow
export DESIGN_NAME     = apc_mmd
export DESIGN_NICKNAME = apc_mmd
export PLATFORM        = apc_sg13g2
APC_DESIGN_DIR        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM_DIR    = $(abspath $(APC_DESIGN_DIR)/../../platform/apc_sg13g2)
APC_REPO              := $(abspath $(APC_DESIGN_DIR)/../../..)

export VERILOG_FILES       = $(APC_DESIGN_DIR)/apc_mmd.v
# A structural netlist of our cells: no synthesis, the netlist is used as written.
export SYNTH_NETLIST_FILES = $(APC_DESIGN_DIR)/apc_mmd.v
export SDC_FILE            = $(APC_DESIGN_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL   = $(PLATFORM_DIR)/preserve.tcl
export PRE_PDN_TCL         = $(PLATFORM_DIR)/connect_supplies.tcl
export PRE_RESIZE_TCL      = $(PLATFORM_DIR)/fixed_nets.tcl

# The 14/15 hard macro: its abstract LEF and Liberty from libs.ref (apportion/macro.py
# writes them), its merged GDS from the build (build/macro/apc_div1415/, APC_MACRO_DIR).
APC_MACRO_DIR ?= $(APC_REPO)/build/macro
export ADDITIONAL_LEFS = $(APC_REPO)/libs.ref/apc_sg13g2/lef/apc_div1415.lef
export ADDITIONAL_LIBS = $(APC_REPO)/libs.ref/apc_sg13g2/lib/apc_div1415_typ_1p20V_25C.lib
export ADDITIONAL_GDS  = $(APC_MACRO_DIR)/apc_div1415/apc_div1415.gds

# Core: 10 rows of 5.04 um, 150 sites of 0.48 um (72 um). Rows 0-2 hold the 2/3 cells
# (stages 1 and 2 side by side in row 0, the static cells, 65.28 um each, in rows 1 and 2);
# the macro (53.76 x 35.28 um, 7 rows) fills rows 3-9 at the right, its own margin
# (2.88 um at the sides, 5.04 um above and below its rows) its halo. Core origin on the
# site and track grid (x a multiple of 0.48, y of 5.04); the die margin carries the pins.
export DIE_AREA  = 0 0 77.76 60.48
export CORE_AREA = 2.88 5.04 74.88 55.44
# Every cell is ringed (ties its own wells): taps only as the tapcell step places them,
# one a row in the inner rows (a static 2/3 cell fits beside it), two in the end rows.
export APC_TAP_DISTANCE = 66
export APC_MACRO_HALO   = 0
export MACRO_PLACE_HALO = 0 0
export MACRO_PLACEMENT_TCL = $(APC_DESIGN_DIR)/macro.tcl

export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY     = 0.60
# The flow's metric reports divide by figures this design does not have (no clock tree,
# no timed register paths: see constraint.sdc); the checks are apportion/mmd.py's.
export SKIP_REPORT_METRICS = 1
# The fast end placed for short wires (place.tcl): stages 1 and 2 side by side.
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(APC_DESIGN_DIR)/place.tcl
export PRE_GLOBAL_PLACE_TCL         = $(APC_DESIGN_DIR)/place.tcl
