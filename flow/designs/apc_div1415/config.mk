# apc_div1415, the 14/15 hard macro, on the apc_sg13g2 platform (flow/platform/apc_sg13g2).
# apportion/macro.py runs it (through apportion/block.py); to run it alone:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/designs/apc_div1415/config.mk \
#        WORK_HOME=build/flow
export DESIGN_NAME     = apc_div1415
export DESIGN_NICKNAME = apc_div1415
export PLATFORM        = apc_sg13g2
APC_DESIGN_DIR        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM_DIR    = $(abspath $(APC_DESIGN_DIR)/../../platform/apc_sg13g2)

export VERILOG_FILES       = $(APC_DESIGN_DIR)/apc_div1415.v
# A structural netlist of our cells: no synthesis, the netlist is used as written.
export SYNTH_NETLIST_FILES = $(APC_DESIGN_DIR)/apc_div1415.v
export SDC_FILE            = $(APC_DESIGN_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL   = $(PLATFORM_DIR)/preserve.tcl
export PRE_PDN_TCL         = $(PLATFORM_DIR)/connect_supplies.tcl
export PRE_RESIZE_TCL      = $(PLATFORM_DIR)/fixed_nets.tcl

# Core: 5 rows of 5.04 um, 100 sites of 0.48 um (48 um): two flip-flops (2 x 20.64 um)
# a row in four rows, the two gates in the fifth. Core origin on the site and track
# grid (x a multiple of 0.48, y of 5.04); the margin carries the pins to the boundary.
export DIE_AREA  = 0 0 53.76 35.28
export CORE_AREA = 2.88 5.04 50.88 30.24
# Every cell is ringed (ties its own wells): taps only as the tapcell step places them.
export APC_TAP_DISTANCE = 24

export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY     = 0.80
# The flow's metric reports divide by figures the macro does not have (no clock tree, no
# timed register paths: see constraint.sdc); the checks are apportion/macro.py's.
export SKIP_REPORT_METRICS = 1
# The counter as a ring of flip-flops (place.tcl): each Q right over the next D.
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(APC_DESIGN_DIR)/place.tcl
export PRE_GLOBAL_PLACE_TCL         = $(APC_DESIGN_DIR)/place.tcl
