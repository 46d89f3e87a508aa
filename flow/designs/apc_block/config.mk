# apc_block on the apc_sg13g2 platform (flow/platform/apc_sg13g2).
# apportion/block.py runs it; to run it alone:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/designs/apc_block/config.mk \
#        WORK_HOME=build/flow
export DESIGN_NAME     = apc_block
export DESIGN_NICKNAME = apc_block
export PLATFORM        = apc_sg13g2
APC_DESIGN_DIR        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM_DIR    = $(abspath $(APC_DESIGN_DIR)/../../platform/apc_sg13g2)

export VERILOG_FILES       = $(APC_DESIGN_DIR)/apc_block.v
# A structural netlist of our cells: no synthesis, the netlist is used as written.
export SYNTH_NETLIST_FILES = $(APC_DESIGN_DIR)/apc_block.v
export SDC_FILE            = $(APC_DESIGN_DIR)/constraint.sdc
# Every instance is kept as written (do-not-touch); its supply pins are connected
# before the power grid (global_connect skips do-not-touch instances).
export PRE_FLOORPLAN_TCL   = $(PLATFORM_DIR)/preserve.tcl
export PRE_PDN_TCL         = $(PLATFORM_DIR)/connect_supplies.tcl

# Die from the origin; core origin at (4.80, 5.04): 10 sites and 12 Metal1 tracks, so
# placed pins land on the tracks. 10 rows of 5.04 um, 160 sites of 0.48 um.
export DIE_AREA  = 0 0 86.40 60.48
export CORE_AREA = 4.80 5.04 81.60 55.44
# Taps 2 x 35 um apart in each row, rows offset by 35 um, so the widest cell
# (apc_static23, 65.28 um) fits between two taps; the ringed cells tie their own wells,
# and the kit DRC (LU.a: at most 20 um to a tie) on the routed block checks the tapless
# cells' distance to a tie (the two rows sharing an NWell have a tie every 35 um).
export APC_TAP_DISTANCE = 35

export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY     = 0.50
