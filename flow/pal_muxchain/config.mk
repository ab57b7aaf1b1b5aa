# ORFS design config: pal_muxchain (acorn/designs.py mux_chain(): pal_buf stages with a
# pal_mux2 stage, double-height cells), run through flow/Makefile (make -C flow pal_muxchain),
# which writes the structural netlist from the design into the run folder (ACORN_NETLIST)
# and sets the cells, the Liberty files and WORK_HOME as for pal_chain8.
# What every block of ours shares (cells, Liberty, hooks, flow settings): ../common/acorn.mk.
ACORN_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ACORN_ROOT ?= $(abspath $(ACORN_FLOW_DIR)/../..)
export DESIGN_NAME = pal_muxchain
export PLATFORM    = ihp-sg13g2

# Structural netlist from the design (signoff/verilog/netlist.py --block): no synthesis
ACORN_NETLIST ?= $(ACORN_ROOT)/build/flow/pal_muxchain.v
export VERILOG_FILES       = $(ACORN_NETLIST)
export SYNTH_NETLIST_FILES = $(ACORN_NETLIST)
export SDC_FILE            = $(ACORN_FLOW_DIR)/constraint.sdc

# Floorplan: pal_chain8's (its config.mk says why): the same core holds the mux's extra
# 4.32 um of row.
export DIE_AREA  = 0 0 96.00 98.28
export CORE_AREA = 17.76 18.90 78.24 79.38
export IO_CONSTRAINTS = $(ACORN_FLOW_DIR)/io.tcl
export PLACE_DENSITY = 0.50

# the mux is the stage fixed over a VDD via stack of the power grid (common/pre_place.tcl):
# the block shows on every run that pal_mux2 tolerates one
export ACORN_OVER_STACK = m3
include $(ACORN_FLOW_DIR)/../common/acorn.mk
