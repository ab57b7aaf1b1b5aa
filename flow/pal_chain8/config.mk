# ORFS design config: pal_chain8 (8-stage PAL chain, double-height cells).
# Run through flow/Makefile (make -C flow pal_chain8), which sets ACORN_FORMS (every
# registered cell's phase forms), ACORN_CELLS (LEF+GDS written together by the cell
# generators into the run folder), the Liberty files and WORK_HOME.
# Run directly, it takes the registry, the committed LEFs, build/gds/ and liberty/.
ACORN_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ACORN_ROOT ?= $(abspath $(ACORN_FLOW_DIR)/../..)
include $(ACORN_FLOW_DIR)/corners.mk
ACORN_PY ?= $(or $(PYTHON_EXE),python3)
ACORN_FORMS ?= $(shell cd $(ACORN_ROOT) && PYTHONPATH=$(ACORN_ROOT) $(ACORN_PY) -c "from acorn import library as L; print(' '.join(L.forms()))")
ifneq ($(ACORN_CELLS),)
  ACORN_LEFS := $(foreach f,$(ACORN_FORMS),$(ACORN_CELLS)/$(f).lef)
  ACORN_GDS  := $(foreach f,$(ACORN_FORMS),$(ACORN_CELLS)/$(f).gds)
else
  ACORN_LEFS := $(shell cd $(ACORN_ROOT) && PYTHONPATH=$(ACORN_ROOT) $(ACORN_PY) -c "from acorn import library as L; print(' '.join(str(L.form(f)[0].lef(f)) for f in L.forms()))")
  ACORN_GDS  := $(foreach f,$(ACORN_FORMS),$(ACORN_ROOT)/build/gds/$(f).gds)
endif

export DESIGN_NAME = pal_chain8
export PLATFORM    = ihp-sg13g2

# Structural netlist: no synthesis (ORFS copies it to 1_2_yosys.v), so the 8 stages survive.
export VERILOG_FILES       = $(ACORN_FLOW_DIR)/pal_chain8.v
export SYNTH_NETLIST_FILES = $(ACORN_FLOW_DIR)/pal_chain8.v
export SDC_FILE            = $(ACORN_FLOW_DIR)/constraint.sdc

export ADDITIONAL_LEFS     = $(ACORN_LEFS)
export ADDITIONAL_GDS      = $(ACORN_GDS)
# Our Liberty in each corner (which files and why: corners.mk). RC: the platform's one set,
# setRC.tcl and rcx_patterns.rules, for every corner (not overridden here).
export ADDITIONAL_TYP_LIBS  = $(ACORN_LIB_TYP)
export ADDITIONAL_SLOW_LIBS = $(ACORN_LIB_SLOW)
export ADDITIONAL_FAST_LIBS = $(ACORN_LIB_FAST)

# Floorplan: core 126 sites x 16 rows = 60.48 x 60.48 um (a smaller core fails PDN-0185:
# the platform's TopMetal1/2 straps, pitch 75.6 offset 13.6, need the room), its corner on
# the site and row grid (37 x 0.48, 5 x 3.78), a margin of >= 17.5 um (the platform's
# CORE_MARGIN, room for the TopMetal1/2 core ring). Rows alternate R0/MX from the bottom.
export DIE_AREA  = 0 0 96.00 98.28
export CORE_AREA = 17.76 18.90 78.24 79.38
export IO_CONSTRAINTS = $(ACORN_FLOW_DIR)/io.tcl
export PLACE_DENSITY = 0.50

# Hooks: nets dont_touch (no buffers on PC/PCB or data), s0 fixed over a VDD via stack of
# the power grid, PC/PCB kept off CTS, a check that every cell of ours sits on an R0 row
# (VSS at its bottom), is not flipped in X, and that one sits over a VDD stack, and a guard
# for OpenRCX against a via on the shared edge of two abutting straps (ODB-0390).
export PRE_FLOORPLAN_TCL      = $(ACORN_FLOW_DIR)/pre_floorplan.tcl
export PRE_GLOBAL_PLACE_TCL   = $(ACORN_FLOW_DIR)/pre_place.tcl
export PRE_CTS_TCL            = $(ACORN_FLOW_DIR)/pre_cts.tcl
export POST_DETAIL_PLACE_TCL  = $(ACORN_FLOW_DIR)/check_rows.tcl
export PRE_FINAL_REPORT_TCL   = $(ACORN_FLOW_DIR)/pre_final_report.tcl

export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export SKIP_GATE_CLONING       = 1
export SKIP_PIN_SWAP           = 1
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export TNS_END_PERCENT         = 0
