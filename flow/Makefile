# acorn-chain block flow: ORFS place and route of a PAL block with our double-height cells,
# then kit DRC + LVS of the merged GDS (signoff/block.py) and a text report.
#
#   make -C flow pal_chain8          # from a clean tree: about 2 min on 2 cores
#   make -C flow clean
#
# One run folder: build/flow/pal_chain8/ (ORFS WORK_HOME: results/ logs/ reports/ objects/,
# plus cells/ (LEF+GDS of this run), signoff/ (CDL, facts), drc/, lvs/, runtime.txt).
# The run works in build/flow/pal_chain8.tmp/ and replaces the run folder only when DRC is
# clean and LVS matches. A failed run keeps the previous run folder and report, and leaves
# the .tmp folder for a look.
#
# Variables: PY (python with klayout), FLOW_HOME (ORFS flow/), PDK_ROOT, NUM_CORES (2),
# ACORN_LIB_TYP / ACORN_LIB_SLOW / ACORN_LIB_FAST (our Liberty in each ORFS corner; defaults
# and why in common/corners.mk), CELLS_FROM (a folder with every registered cell's
# <form>.lef and <form>.gds to use instead of running the generators: a frozen snapshot,
# e.g. to check that two runs give the same report).

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PY        ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= 2
# the Liberty of our cells in each ORFS corner: common/corners.mk (config.mk reads it too)
ACORN_ROOT := $(ROOT)
include $(ROOT)/flow/common/corners.mk
ACORN_LIBS := TYP SLOW FAST

DESIGNS := pal_chain8 pal_muxchain
# the library's cells (acorn/library.py REGISTRY): phase forms, generators, CDLs
ACORN_REG   = $(shell cd $(ROOT) && PYTHONPATH=$(ROOT) $(PY) -c "from acorn import library as L; print(' '.join($(1)))")
ACORN_FORMS := $(call ACORN_REG,L.forms())
ACORN_GENS  := $(call ACORN_REG,str(c.script.relative_to(L.ROOT)) for c in L.all_cells())
ACORN_CDLS  := $(call ACORN_REG,str(c.cdl.relative_to(L.ROOT)) for c in L.all_cells())

.PHONY: all $(DESIGNS) clean
all: $(DESIGNS)

# $(1): design name. Every registered cell's generator writes its GDS and LEF into the run.
define BLOCK_RULE
$(1):
	@$(foreach c,$(ACORN_LIBS),test -f "$(ACORN_LIB_$(c))" || { echo "flow: '$(ACORN_LIB_$(c))': Liberty not found (set ACORN_LIB_$(c)=...)" >&2; exit 1; };)
	@test -d "$(FLOW_HOME)/scripts" || { echo "flow: $(FLOW_HOME): no ORFS flow folder (set FLOW_HOME=...)" >&2; exit 1; }
	rm -rf $(ROOT)/build/flow/$(1).tmp
	mkdir -p $(ROOT)/build/flow/$(1).tmp/cells
	@test -n "$(ACORN_FORMS)" || { echo "flow: no cells from acorn/library.py (PY=$(PY))" >&2; exit 1; }
	$$(if $$(CELLS_FROM),cp $(foreach f,$(ACORN_FORMS),$$(CELLS_FROM)/$(f).lef $$(CELLS_FROM)/$(f).gds) $(ROOT)/build/flow/$(1).tmp/cells/,cd $(ROOT) && $(foreach g,$(ACORN_GENS),$(PY) $(g) build/flow/$(1).tmp/cells build/flow/$(1).tmp/cells &&) true)
	$$(if $$(wildcard $(ROOT)/flow/$(1)/$(1).v),,cd $(ROOT) && $(PY) -m signoff.verilog.netlist --design $(1) --block --out build/flow/$(1).tmp/$(1).v)
	cd $(ROOT) && start=$$$$(date +%s) && \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(ROOT)/flow/$(1)/config.mk \
	    WORK_HOME=$(ROOT)/build/flow/$(1).tmp FLOW_VARIANT=base \
	    ACORN_ROOT=$(ROOT) ACORN_CELLS=$(ROOT)/build/flow/$(1).tmp/cells "ACORN_FORMS=$(ACORN_FORMS)" \
	    $$(if $$(wildcard $(ROOT)/flow/$(1)/$(1).v),,ACORN_NETLIST=$(ROOT)/build/flow/$(1).tmp/$(1).v) \
	    $(foreach c,$(ACORN_LIBS),ACORN_LIB_$(c)=$(ACORN_LIB_$(c))) \
	    NUM_CORES=$(NUM_CORES) PYTHON_EXE=$(PY) finish \
	    > $(ROOT)/build/flow/$(1).tmp/orfs.log 2>&1 \
	  || { echo "flow: ORFS failed, see build/flow/$(1).tmp/orfs.log" >&2; tail -20 build/flow/$(1).tmp/orfs.log >&2; exit 1; } ; \
	  secs=$$$$(( $$$$(date +%s) - start )) ; \
	  same() { cmp -s build/flow/$(1).tmp/cells/$$$$1.lef $$$$(PYTHONPATH=$(ROOT) $(PY) -c "from acorn import library as L; c, _ = L.form('$$$$1'); print(c.lef('$$$$1'))") && echo same || echo DIFFERENT; } ; \
	  $(PY) -m signoff.block $(1) build/flow/$(1).tmp build/flow/$(1).tmp/$(1).txt \
	    $(foreach c,$(ACORN_CDLS),--cdl $(c)) --flow-seconds $$$$secs \
	    --input "ORFS=$(FLOW_HOME), OpenROAD $$$$(openroad -version 2>/dev/null | head -1 | tr -d " ")" \
	    --input "netlist=$$(if $$(wildcard $(ROOT)/flow/$(1)/$(1).v),flow/$(1)/$(1).v,written from acorn/designs.py by signoff/verilog/netlist.py --block) (structural; synthesis skipped via SYNTH_NETLIST_FILES)" \
	    --input "cells=$(ACORN_FORMS) GDS+LEF $$(if $$(CELLS_FROM),copied from $$(CELLS_FROM),from their generators in this run); LEF vs committed:$(foreach f,$(ACORN_FORMS), $(f) $$$$(same $(f)))" \
	    --input "CDL masters=$(ACORN_CDLS) and the kit's libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
	    --input "liberty=$(foreach c,$(ACORN_LIBS),$(c) $(patsubst $(ROOT)/%,%,$(ACORN_LIB_$(c)));)" \
	  || { echo "flow: sign-off of $(1) failed: build/flow/$(1).tmp/$(1).txt; previous run folder kept" >&2; exit 1; }
	rm -rf $(ROOT)/build/flow/$(1)
	mv $(ROOT)/build/flow/$(1).tmp $(ROOT)/build/flow/$(1)
	@cat $(ROOT)/build/flow/$(1)/runtime.txt
	@echo "flow: $(1) done: build/flow/$(1)/$(1).txt (the top Makefile's reports-update commits it)"
endef
$(foreach d,$(DESIGNS),$(eval $(call BLOCK_RULE,$(d))))

clean:
	rm -rf $(foreach d,$(DESIGNS),$(ROOT)/build/flow/$(d) $(ROOT)/build/flow/$(d).tmp)
