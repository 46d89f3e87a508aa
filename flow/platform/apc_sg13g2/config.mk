# ORFS platform description of the apc_sg13g2 library (apportion-cells) on IHP SG13G2.
#
# Use:  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<design>/config.mk \
#            PLATFORM=apc_sg13g2 PLATFORM_DIR=<repo>/flow/platform/apc_sg13g2
# The design's config.mk sets PLATFORM and PLATFORM_DIR itself (see
# flow/designs/apc_block/config.mk). Kit files are read where they lie in $PDK_ROOT;
# the library's own views come from the repository: LEF and Liberty from
# libs.ref/apc_sg13g2/, GDS from build/gds/ (`python -m apportion build`).
export PROCESS = ihp-sg13g2

APC_ROOT     := $(abspath $(PLATFORM_DIR)/../../..)
export PDK_ROOT ?= /opt/pdk
APC_KIT_DIR  := $(PDK_ROOT)/ihp-sg13g2
APC_LIB_DIR  ?= $(APC_ROOT)/libs.ref/apc_sg13g2/lib
export APC_GDS_DIR ?= $(APC_ROOT)/build/gds

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# The kit's technology LEF, read where it lies (it carries no site: apc_site is in our LEF).
export TECH_LEF ?= $(APC_KIT_DIR)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF   ?= $(APC_ROOT)/libs.ref/apc_sg13g2/lef/apc_sg13g2.lef

export TYP_LIB_FILES  ?= $(APC_LIB_DIR)/apc_sg13g2_typ_1p20V_25C.lib
export SLOW_LIB_FILES ?= $(APC_LIB_DIR)/apc_sg13g2_slow_1p08V_125C.lib
export FAST_LIB_FILES ?= $(APC_LIB_DIR)/apc_sg13g2_fast_1p32V_m40C.lib
# A design's hard macros (ADDITIONAL_LIBS, ADDITIONAL_GDS: apc_mmd places apc_div1415)
# are read with the library's own views.
export LIB_FILES      ?= $(TYP_LIB_FILES) $(ADDITIONAL_LIBS)

# Every cell's GDS, built from source (nothing under build/ is committed).
export GDS_FILES ?= $(sort $(wildcard $(APC_GDS_DIR)/apc_*.gds)) $(ADDITIONAL_GDS)

# Physical-only cells: never a resizer's or synthesis' choice.
export DONT_USE_CELLS += apc_tap apc_fill_1 apc_fill_2

export FILL_CELLS ?= apc_fill_1 apc_fill_2

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = apc_tiehi HI
export TIELO_CELL_AND_PORT = apc_tielo LO
export MIN_BUF_CELL_AND_PORTS = apc_buf_1 A Y
export ABC_DRIVER_CELL = apc_buf_4
export ABC_LOAD_IN_FF = 6.0
# No latches or clock gates in the library: nothing to map them to.
export LATCH_MAP_FILE ?=
export CLKGATE_MAP_FILE ?=

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
# The 0.48 x 5.04 um site of our LEF. Our pins sit at x = 0.24 + i*0.48 and
# y = k*0.42 in cell coordinates, so with tracks counted from the die origin a
# core origin on (multiple of 0.48, multiple of 0.42) puts them on the tracks.
export PLACE_SITE = apc_site
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
# tapcell's checkerboard: taps every 2 x this in the inner rows, rows offset by this,
# every 1 x this in the first and last row; no point of a row is more than about this
# from a tap in its own row (measured on apc_block: 9.6 um pitch, 4.8 um in the end
# rows): well under the 20 um of LU.a/LU.b.
export APC_TAP_DISTANCE ?= 5
# Rows are cut this far around a hard macro (um, x and y); a macro of ours carries its
# own margin, so a design may set 0.
export APC_MACRO_HALO ?= 2

export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.55

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# Per-layer RC: setRC.tcl (the ihp-sg13g2 platform's values, sourced where they lie).

#-----------------------------------------------------
# Final: GDS merge in KLayout
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/apc_sg13g2.lyt
# The kit's own LEF/DEF-to-GDS layer map, read where it lies.
export GDS_LAYER_MAP ?= $(APC_KIT_DIR)/libs.tech/klayout/tech/sg13g2.map

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

#-----------------------------------------------------
# Power grid (pdn.tcl): Metal4 strap pitch and offset from the core's left edge, um
#-----------------------------------------------------
export APC_PDN_PITCH ?= 19.2
export APC_PDN_OFFSET ?= 2.4
# In a block with a hard macro (pdn.tcl): horizontal Metal5 straps, pitch and offset from
# the core's bottom edge (two rows; a 7-row macro's Metal4 pins cross three of them).
export APC_PDN_M5_PITCH ?= 10.08
export APC_PDN_M5_OFFSET ?= 2.52
