# acorn-chain: build the library and its sign-off reports (`make lib`), then test (`make test`).
#
# Every sign-off step is a file target under build/ whose recipe exits non-zero on a miss,
# so `make lib` stops at the first DRC error, LVS mismatch, failed pattern or drifted
# figure. `make -j$(nproc)` runs independent steps side by side (one run folder each; every
# ngspice run is single-threaded).

PY      ?= $(or $(PYTHON_EXE),python3)
# the cores this process may use (taskset/cgroup affinity honoured; nproc would honour
# OMP_NUM_THREADS=1 instead)
NPROC   := $(shell $(PY) -c 'import os; print(len(os.sched_getaffinity(0)))' 2>/dev/null || getconf _NPROCESSORS_ONLN 2>/dev/null || echo 2)
WORKERS ?= $(NPROC)
B       := build
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

# the cells: acorn/library.py REGISTRY and cells/<cell>/cell.json, turned into make
# variables and one layout rule a cell by scripts/cellsmk.py (build/cells.mk, remade when
# the registry changes): CELL_NAMES, CELLS (every phase form), CDL_<form>, LEF_<form>
GEN_DEPS := $(wildcard acorn/*.py)
include $(B)/cells.mk
$(B)/cells.mk: acorn/library.py acorn/designs.py scripts/cellsmk.py $(wildcard cells/*/cell.json)
	$(PY) scripts/cellsmk.py $@

CHAINS  := pal_chain2
# designs laid out from acorn/designs.py beside pal_chain8 (their rules: mk/designs.mk)
DESIGNS := pal_muxchain
LAYOUTS = $(CELLS) $(CHAINS) pal_chain8 abut_array $(DESIGNS)
# the Liberty corners (signoff/sim/corners.py LIB_CORNERS): process, supply, temperature
LIBCORNERS := tt_1p20V_27C ss_1p20V_m40C ss_1p20V_125C ff_1p20V_m40C ff_1p20V_125C
LIB_CELLS  := $(CELLS)
JOB_WORKERS ?= 2
FREQ    := 10e6
STAGES  := 8
WARM    := 9.5          # periods dropped at start-up: 1.5 + one pattern (a chain flushes)
RTL_DROP := 4
CHAIN8_PORTS := DIN,DINB,$(shell seq -s, 0 7 | sed 's/\([0-9]\)/F\1,FB\1/g'),PC,PCB,VDD,VSS

CDL_pal_chain2 := cells/pal_chain/pal_chain2.cdl
CELL_PY := $(filter %.py,$(CELL_SRC))
# what a chain run, the grid and its checks import (not the characterization's modules)
GRID_DEPS := $(addprefix signoff/sim/,__init__.py bench.py chain.py corners.py designplan.py grid.py \
               gridreport.py gridtable.py netlist.py ngspice.py sampler.py stepcheck.py waves.py) \
             signoff/runutil.py acorn/designs.py acorn/library.py
VERILOG_SRC := $(filter %.v,$(CELL_SRC)) acorn/designs.py acorn/library.py $(wildcard signoff/verilog/*.py signoff/verilog/*.v)

.PHONY: lib test setup rules gds lef drc lvs extra lefcheck xor pex sim rtl liberty sta \
        grid tiecheck xcheck block reports reports-update datasheet refs clean lef-update rules-update \
        liberty-update
.DELETE_ON_ERROR:
.SECONDARY:

lib: reports

# --- layout ---------------------------------------------------------------------------
# the cells' own layout rules are in build/cells.mk
$(B)/gds/pal_chain%.gds: cells/pal_chain/pal_chain.py $(GEN_DEPS) $(CELL_PY)
	$(PY) cells/pal_chain/pal_chain.py $* $(B)/gds
$(B)/gds/abut_array.gds: signoff/abut.py $(GEN_DEPS) $(CELL_PY) $(CELL_JSON)
	$(PY) -m signoff.abut $@
gds: $(LAYOUTS:%=$(B)/gds/%.gds)

# the rule table and the LEFs are committed: regenerated copies must equal them byte for byte
$(B)/rules_kit.py: scripts/make_rules.py
	mkdir -p $(B)
	$(PY) scripts/make_rules.py $@
rules: $(B)/rules_kit.py
	cmp $< acorn/rules_kit.py || { echo "acorn/rules_kit.py differs from the kit: make rules-update"; exit 1; }
lef: $(CELLS:%=$(B)/lef/%.lef)
	@$(foreach c,$(CELLS),cmp $(B)/lef/$(c).lef $(LEF_$(c)) || { echo "$(LEF_$(c)) is stale: make lef-update"; exit 1; };)
lef-update: $(CELLS:%=$(B)/lef/%.lef)
	$(foreach c,$(CELLS),cp $(B)/lef/$(c).lef $(LEF_$(c));)
rules-update: $(B)/rules_kit.py
	cp $< acorn/rules_kit.py

# --- kit DRC and LVS, our own checks ---------------------------------------------------
$(B)/drc/%/summary.txt: $(B)/gds/%.gds
	$(PY) -m signoff.drc $< $* $(@D)
drc: $(LAYOUTS:%=$(B)/drc/%/summary.txt)

.SECONDEXPANSION:
$(B)/lvs/%/summary.txt: $(B)/gds/%.gds $$(CDL_$$*)
	$(PY) -m signoff.lvs $< $(CDL_$*) $* $(@D)
lvs: $(CELLS:%=$(B)/lvs/%/summary.txt) $(CHAINS:%=$(B)/lvs/%/summary.txt) $(DESIGNS:%=$(B)/lvs/%/summary.txt)

$(B)/extra/%.txt: $(B)/gds/%.gds signoff/extra.py
	mkdir -p $(@D)
	$(PY) -m signoff.extra $< $* > $@.tmp || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
extra: $(CELLS:%=$(B)/extra/%.txt)

$(B)/lefcheck/%.txt: $$(LEF_$$*) $(B)/gds/%.gds signoff/lefcheck.py
	mkdir -p $(@D)
	$(PY) -m signoff.lefcheck $(LEF_$*) $(B)/gds/$*.gds $* > $@.tmp || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
lefcheck: $(CELLS:%=$(B)/lefcheck/%.txt)


$(B)/xor/kit_xor.txt: $(CELLS:%=$(B)/gds/%.gds) signoff/kit_xor.py
	mkdir -p $(@D)
	$(PY) -m signoff.kit_xor $(filter %.gds,$^) > $@.tmp || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
xor: $(B)/xor/kit_xor.txt

# --- extraction, simulation, RTL, Liberty ----------------------------------------------
# each cell extracted flat with Magic, then netgen against the hand CDL
define CELL_PEX_RULE
$(B)/pex/$(1)/$(1).pex.spice: $(B)/gds/$(1).gds $(CDL_$(1)) signoff/pex.py
	$(PY) -m signoff.pex $$< $(1) $$(@D) --cdl $(CDL_$(1))
	$(PY) -m signoff.netgen_lvs $$@ $(CDL_$(1)) $(1) $(B)/netgen/$(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_PEX_RULE,$(c))))
$(B)/pex/pal_chain8/pal_chain8.pex.spice: $(B)/gds/pal_chain8.gds signoff/pex.py
	$(PY) -m signoff.pex $< pal_chain8 $(@D) --ports $(CHAIN8_PORTS) --hier
CELL_PEX := $(foreach c,$(CELLS),$(B)/pex/$(c)/$(c).pex.spice)
include mk/designs.mk
pex: $(CELL_PEX) $(B)/pex/pal_chain8/pal_chain8.pex.spice $(foreach d,$(DESIGNS),$(B)/pex/$(d)/$(d).pex.spice)

# the extracted 8-stage chain, and first the per-cell extractions: its two terminating
# stages are the first p0/p1 forms of the chain cell (acorn/designs.py) with exactly its ports
CHAIN8_DEPS := $(foreach c,$(CHAIN_FORMS),$(B)/pex/$(c)/$(c).pex.spice) $(B)/pex/pal_chain8/pal_chain8.pex.spice
CHAIN8_SIM  := $(CHAIN8_DEPS:%=--netlist %) --chain-cell pal_chain8

# the extracted 8-stage chain at each Liberty corner, 10 MHz, pattern ...11101000...
$(B)/sim/chain_%.json: $(CHAIN8_DEPS)
	mkdir -p $(@D)
	$(PY) -m signoff.sim.chain --corner $* --freq $(FREQ) --stages $(STAGES) --warm $(WARM) \
	  --steps 200 $(CHAIN8_SIM) --out $@.tmp > /dev/null || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
sim: $(LIBCORNERS:%=$(B)/sim/chain_%.json) $(foreach d,$(DESIGNS),$(LIBCORNERS:%=$(B)/sim/$(d)_%.json))

# the Verilog models under Icarus at every Liberty corner: delays and setup/hold limits from
# the committed Liberty via OpenSTA's SDF; a setup/hold violation, an SDF delay not in effect
# or a wrong bit fails the run; the bits must equal the extracted chain's at that corner
$(B)/verilog/%/bits.json: liberty/acorn_pal_%.lib $(VERILOG_SRC)
	$(PY) -m signoff.verilog.run --stages $(STAGES) --freq $(FREQ) --lib $< --out $@ \
	  --samples 32 --drop $(RTL_DROP)
$(B)/sim/compare_%.txt: $(B)/sim/chain_%.json $(B)/verilog/%/bits.json
	$(PY) -m signoff.sim.compare_rtl $^ --drop $(RTL_DROP) > $@.tmp || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
rtl: $(LIBCORNERS:%=$(B)/sim/compare_%.txt) $(foreach d,$(DESIGNS),$(LIBCORNERS:%=$(B)/sim/compare_$(d)_%.txt))

# Liberty: one characterization job per cell and corner (signoff/sim/charjob.py), on the
# extracted cells; a corner's jobs merged into its file (signoff/sim/liberty.py). The
# merged file must match the committed one within 1 % (or 0.5 ps, 0.01 fF, 0.001 fJ,
# 0.001 pW); libcheck re-simulates every kind of entry on an independent chain bench.
# `make lib` regenerates the chain cell's forms at every corner and every cell's first form
# at the typical corner (a multi-input cell's window searches cost about nine buffer jobs a
# form and corner: its other committed groups are re-simulated by libcheck, not
# regenerated); LIB_REGEN=all regenerates every form at every corner, as
# `make liberty-update` does.
CHAR_DEPS := $(addprefix signoff/sim/,charjob.py charbench.py charsearch.py charcell.py bench.py corners.py \
               designplan.py netlist.py ngspice.py sampler.py waves.py) acorn/library.py $(CELL_JSON)
LIB_REGEN ?= tt
LIB_TT := tt_1p20V_27C
lib_cells = $(if $(filter all,$(LIB_REGEN)),$(LIB_CELLS),$(sort $(CHAIN_FORMS) $(if $(filter $(LIB_TT),$(1)),$(FIRST_FORMS))))
define JOB_RULE
$(B)/liberty/jobs/$(1)/$(2).json: $(CELL_PEX) $(CHAR_DEPS)
	$(PY) -m signoff.sim.charjob --cell $(2) --corner $(1) $(CELL_PEX:%=--netlist %) \
	  --workers $(JOB_WORKERS) --out $$@
endef
$(foreach c,$(LIBCORNERS),$(foreach x,$(LIB_CELLS),$(eval $(call JOB_RULE,$(c),$(x)))))
define LIB_RULE
$(B)/liberty/acorn_pal_$(1).lib: $(foreach x,$(call lib_cells,$(1)),$(B)/liberty/jobs/$(1)/$(x).json) \
    signoff/sim/liberty.py signoff/sim/libwriter.py $(foreach x,$(LIB_CELLS),$(LEF_$(x)))
	$(PY) -m signoff.sim.liberty --corner $(1) $(foreach x,$(call lib_cells,$(1)),--job $(B)/liberty/jobs/$(1)/$(x).json) --out $$@
$(B)/liberty/compare_$(1).txt: $(B)/liberty/acorn_pal_$(1).lib liberty/acorn_pal_$(1).lib signoff/sim/libcompare.py
	$(PY) -m signoff.sim.libcompare liberty/acorn_pal_$(1).lib $$< $(foreach x,$(call lib_cells,$(1)),--cell $(x)) \
	  > $$@.tmp || { cat $$@.tmp; exit 1; }
	mv $$@.tmp $$@
endef
$(foreach c,$(LIBCORNERS),$(eval $(call LIB_RULE,$(c))))
LIBCHECK_SET = $(if $(filter $(LIB_TT),$*),full,quick)
$(B)/liberty/libcheck_%.json: liberty/acorn_pal_%.lib $(CELL_PEX) signoff/sim/libcheck.py \
    signoff/sim/lcbench.py signoff/sim/libmodel.py signoff/sim/charcell.py
	$(PY) -m signoff.sim.libcheck --lib $< $(CELL_PEX:%=--netlist %) --set $(LIBCHECK_SET) \
	  --workers $(JOB_WORKERS) --out $@.tmp > $@.txt 2>&1 || { cat $@.txt; exit 1; }
	mv $@.tmp $@
# the bench's ngspice options have converged (against the grid's tighter ones), per cell
$(B)/liberty/charcheck_%.json: $(CELL_PEX) $(CHAR_DEPS) signoff/sim/charcheck.py
	$(PY) -m signoff.sim.charcheck --cell $* $(CELL_PEX:%=--netlist %) --workers $(JOB_WORKERS) --out $@.tmp \
	  > $@.txt 2>&1 || { cat $@.txt; exit 1; }
	mv $@.tmp $@
liberty: $(LIBCORNERS:%=$(B)/liberty/compare_%.txt) $(LIBCORNERS:%=$(B)/liberty/libcheck_%.json) \
    $(CELL_NAMES:%=$(B)/liberty/charcheck_%.json)
# every corner's Liberty from fresh runs of every cell, copied over the committed files
liberty-update:
	$(MAKE) LIB_REGEN=all $(LIBCORNERS:%=$(B)/liberty/acorn_pal_%.lib)
	cp $(LIBCORNERS:%=$(B)/liberty/acorn_pal_%.lib) liberty/

# OpenSTA on every Liberty corner (signoff/sim/stacheck.py): the routed block with its SPEF and
# a 2-stage chain under the block's SDC; setup/hold between stages, internal power vs the grid
$(B)/sta.txt: $(LIBCORNERS:%=liberty/acorn_pal_%.lib) $(B)/flow/pal_chain8/pal_chain8.txt \
    $(B)/sim/grid.json flow/pal_chain8/constraint.sdc signoff/sim/stacheck.py
	$(PY) -m signoff.sim.stacheck --out $@.tmp > /dev/null || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
sta: $(B)/sta.txt

# the sign-off grid (signoff/sim/grid_points.txt): every corner x temperature x frequency,
# three patterns, local mismatch seeds; any miss fails. JSON build/sim/grid.json, text
# build/reports/grid.txt. A miss leaves the earlier grid.json in place (the new one is .tmp).
$(B)/sim/grid.json: $(CHAIN8_DEPS) $(GRID_DEPS) signoff/sim/grid_points.txt
	$(PY) -m signoff.sim.grid $(CHAIN8_SIM) --workers $(WORKERS) --out $@.tmp > /dev/null
	mv $@.tmp $@
$(B)/reports/grid.txt: $(B)/sim/grid.json signoff/sim/gridreport.py
	$(PY) -m signoff.sim.gridreport $< --out $@
# the grid's run length at a cold and a hot point: halving the step (energy < 1 %,
# margins < 5 mV) and sampling one pattern later (the warm-up is long enough)
GRIDCHECK_cold := --corner ss --temp -40 --freq 100e6
GRIDCHECK_hot  := --corner tt --temp 125 --freq 0.3e6
GRIDCHECKS := $(foreach v,step warm,$(foreach p,cold hot,$(B)/sim/gridcheck_$(v)_$(p).json))
$(B)/sim/gridcheck_%.json: $(CHAIN8_DEPS) $(GRID_DEPS)
	$(PY) -m signoff.sim.stepcheck --grid --vary $(word 1,$(subst _, ,$*)) \
	  $(GRIDCHECK_$(word 2,$(subst _, ,$*))) $(CHAIN8_SIM) --out $@.tmp > /dev/null \
	  || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
grid: $(B)/reports/grid.txt $(GRIDCHECKS) $(DESIGNS:%=$(B)/reports/grid_%.txt)

# PF/PB's bulk on VDD against the other clock at the grid's weak points (tie_points.txt):
# the VDD tie must be as good (margin within 10 mV, energy within 5 %)
$(B)/sim/tiecheck.json: $(B)/sim/grid.json signoff/sim/tie_points.txt
	$(PY) -m signoff.sim.tiecheck --grid $< $(CHAIN8_SIM) --workers $(WORKERS) --out $@.tmp \
	  > $@.txt || { cat $@.txt; exit 1; }
	mv $@.tmp $@
tiecheck: $(B)/sim/tiecheck.json

# an independent bench (behavioural clocks, sampled PWL input, ngspice .meas) re-simulates
# three grid points: margins within 3 mV, energies within 1 % (signoff/sim/xcheck.py)
XCHECK_POINTS := tt_27C_10MHz_11101000,ss_-40C_100MHz_11101000,ff_125C_0.3MHz_11101000
$(B)/sim/xcheck.json: $(B)/sim/grid.json $(CHAIN8_DEPS)
	$(PY) -m signoff.sim.xcheck --grid $< --points $(XCHECK_POINTS) $(CHAIN8_SIM) --workers $(WORKERS) \
	  --out $@.tmp > $@.txt || { cat $@.txt; exit 1; }
	mv $@.tmp $@
xcheck: $(B)/sim/xcheck.json

# --- the placed and routed block -------------------------------------------------------
# every block of flow/Makefile (its DESIGNS): ORFS, then merged kit DRC and LVS
BLOCKS := pal_chain8 pal_muxchain
define BLOCK_RULE
$(B)/flow/$(1)/$(1).txt: $(GEN_DEPS) $(CELL_PY) $(CELL_JSON) acorn/designs.py $(LIBCORNERS:%=liberty/acorn_pal_%.lib) \
    $(wildcard flow/$(1)/* flow/common/*) flow/Makefile flow/block_db.tcl signoff/block.py signoff/drc.py signoff/lvs.py \
    signoff/verilog/netlist.py
	$(MAKE) -C flow $(1) PY=$(PY) NUM_CORES=$(NPROC)
endef
$(foreach b,$(BLOCKS),$(eval $(call BLOCK_RULE,$(b))))
block: $(foreach b,$(BLOCKS),$(B)/flow/$(b)/$(b).txt)

# --- reports ----------------------------------------------------------------------------
SIGNOFF := rules lef drc lvs extra lefcheck xor pex sim rtl liberty sta grid tiecheck xcheck block
reports: $(SIGNOFF) refs
	$(PY) -m signoff.report --build $(B) --out $(B)/reports $(LIBCORNERS:%=--corner %)
	$(foreach b,$(BLOCKS),cp $(B)/flow/$(b)/$(b).txt $(B)/reports/$(b).txt;)
	$(MAKE) --no-print-directory datasheet
	@echo; cat $(B)/reports/not_yet_met.txt

# the committed reports are the build's: tests/test_reports.py compares them
reports-update:
	cp $(B)/reports/*.txt reports/

# one-page datasheet: hand-written prose, figures and pictures from this build; a row per
# Liberty corner (the committed Liberty read as a timer reads it, the 10 MHz chain)
DATASHEET_DEPS := signoff/datasheet.py signoff/dsinputs.py signoff/dstables.py signoff/dsvalues.py \
    signoff/figures.py signoff/pictures.py signoff/sim/libmodel.py
datasheet: $(CELL_NAMES:%=$(B)/datasheet/%.md)
$(B)/datasheet/%.md: cells/%/datasheet.md cells/%/cell.json $(DATASHEET_DEPS) $(LIBCORNERS:%=liberty/acorn_pal_%.lib) \
    $(LIBCORNERS:%=$(B)/sim/chain_%.json) $(B)/sim/grid.json \
    $(foreach d,$(DESIGNS),$(LIBCORNERS:%=$(B)/sim/$(d)_%.json) $(B)/sim/grid_$(d).json) $$(addprefix $(B)/gds/,$$(addsuffix .gds,$$(FORMS_$$*))) $$(foreach f,$$(FORMS_$$*),$$(LEF_$$f))
	$(PY) -m signoff.datasheet --cell $* --out $@ --build $(B) --lib-dir liberty $(LIBCORNERS:%=--corner %)

include mk/refs.mk

# --- tests -------------------------------------------------------------------------------
setup:
	$(PY) -m pip install -q -r requirements-test.txt

test: setup lib
	$(PY) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(B)
