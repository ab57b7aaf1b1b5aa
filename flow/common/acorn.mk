# The flow settings every ORFS block of ours shares: included by flow/<design>/config.mk.
ACORN_COMMON_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ACORN_ROOT ?= $(abspath $(ACORN_COMMON_DIR)/../..)

# the library's cells (acorn/library.py REGISTRY): every phase form's LEF and GDS
include $(ACORN_COMMON_DIR)/corners.mk
ACORN_PY ?= $(or $(PYTHON_EXE),python3)
ACORN_FORMS ?= $(shell cd $(ACORN_ROOT) && PYTHONPATH=$(ACORN_ROOT) $(ACORN_PY) -c "from acorn import library as L; print(' '.join(L.forms()))")
ifneq ($(ACORN_CELLS),)
  ACORN_LEFS := $(foreach f,$(ACORN_FORMS),$(ACORN_CELLS)/$(f).lef)
  ACORN_GDS  := $(foreach f,$(ACORN_FORMS),$(ACORN_CELLS)/$(f).gds)
else
  ACORN_LEFS := $(shell cd $(ACORN_ROOT) && PYTHONPATH=$(ACORN_ROOT) $(ACORN_PY) -c "from acorn import library as L; print(' '.join(str(L.form(f)[0].lef(f)) for f in L.forms()))")
  ACORN_GDS  := $(foreach f,$(ACORN_FORMS),$(ACORN_ROOT)/build/gds/$(f).gds)
endif

export ADDITIONAL_LEFS     = $(ACORN_LEFS)
export ADDITIONAL_GDS      = $(ACORN_GDS)
# Our Liberty in each corner (which files and why: corners.mk). RC: the platform's one set,
# setRC.tcl and rcx_patterns.rules, for every corner (not overridden here).
export ADDITIONAL_TYP_LIBS  = $(ACORN_LIB_TYP)
export ADDITIONAL_SLOW_LIBS = $(ACORN_LIB_SLOW)
export ADDITIONAL_FAST_LIBS = $(ACORN_LIB_FAST)


# Hooks: nets dont_touch (no buffers on PC/PCB or data), one stage (ACORN_OVER_STACK, set by
# the design's config.mk) fixed over a VDD via stack of the power grid, PC/PCB kept off CTS,
# a check that every cell of ours sits on an R0 row (VSS at its bottom), is not flipped in
# X, and that one sits over a VDD stack, and a guard for OpenRCX against a via on the shared
# edge of two abutting straps (ODB-0390).
export PRE_FLOORPLAN_TCL      = $(ACORN_COMMON_DIR)/pre_floorplan.tcl
export PRE_GLOBAL_PLACE_TCL   = $(ACORN_COMMON_DIR)/pre_place.tcl
export PRE_CTS_TCL            = $(ACORN_COMMON_DIR)/pre_cts.tcl
export POST_DETAIL_PLACE_TCL  = $(ACORN_COMMON_DIR)/check_rows.tcl
export PRE_FINAL_REPORT_TCL   = $(ACORN_COMMON_DIR)/pre_final_report.tcl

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
