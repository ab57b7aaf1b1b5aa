# ORFS design config: pal_chain8 (8-stage PAL chain, double-height cells).
# Run through flow/Makefile (make -C flow pal_chain8), which sets ACORN_FORMS (every
# registered cell's phase forms), ACORN_CELLS (LEF+GDS written together by the cell
# generators into the run folder), the Liberty files and WORK_HOME.
# Run directly, it takes the registry, the committed LEFs, build/gds/ and liberty/.
# What every block of ours shares (cells, Liberty, hooks, flow settings): ../common/acorn.mk.
ACORN_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ACORN_ROOT ?= $(abspath $(ACORN_FLOW_DIR)/../..)
export DESIGN_NAME = pal_chain8
export PLATFORM    = ihp-sg13g2

# Structural netlist: no synthesis (ORFS copies it to 1_2_yosys.v), so the 8 stages survive.
export VERILOG_FILES       = $(ACORN_FLOW_DIR)/pal_chain8.v
export SYNTH_NETLIST_FILES = $(ACORN_FLOW_DIR)/pal_chain8.v
export SDC_FILE            = $(ACORN_FLOW_DIR)/constraint.sdc

# Floorplan: core 126 sites x 16 rows = 60.48 x 60.48 um (a smaller core fails PDN-0185:
# the platform's TopMetal1/2 straps, pitch 75.6 offset 13.6, need the room), its corner on
# the site and row grid (37 x 0.48, 5 x 3.78), a margin of >= 17.5 um (the platform's
# CORE_MARGIN, room for the TopMetal1/2 core ring). Rows alternate R0/MX from the bottom.
export DIE_AREA  = 0 0 96.00 98.28
export CORE_AREA = 17.76 18.90 78.24 79.38
export IO_CONSTRAINTS = $(ACORN_FLOW_DIR)/io.tcl
export PLACE_DENSITY = 0.50

# the stage fixed over a VDD via stack of the power grid (common/pre_place.tcl)
export ACORN_OVER_STACK = s0
include $(ACORN_FLOW_DIR)/../common/acorn.mk
