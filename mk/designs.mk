# Designs other than pal_chain8 (acorn/designs.py DESIGNS), each laid out by
# cells/pal_chain/pal_chain.py, checked and extracted as the chains are, simulated at every
# Liberty corner and compared with Icarus, and run through its own sign-off grid.
# Included by the top Makefile (after its variables).
#   build/gds/<d>.gds, build/cdl/<d>.cdl (acorn/design_cdl.py), DRC, LVS,
#   build/pex/<d>/<d>.pex.spice (Magic, hierarchical, the design's ports),
#   build/sim/<d>_<corner>.json (10 MHz, every Liberty corner), build/verilog/<d>/<corner>/bits.json,
#   build/sim/compare_<d>_<corner>.txt, build/sim/grid_<d>.json and build/reports/grid_<d>.txt
#   (points: signoff/sim/grid_points_<d>.txt)
# DESIGNS is set by the top Makefile.

define DESIGN_RULES
CDL_$(1) := $(B)/cdl/$(1).cdl
$(B)/gds/$(1).gds: cells/pal_chain/pal_chain.py acorn/designs.py $(GEN_DEPS) $(CELL_PY) $(CELL_JSON)
	$(PY) cells/pal_chain/pal_chain.py $(1) $(B)/gds
$(B)/cdl/$(1).cdl: acorn/designs.py acorn/design_cdl.py $(CELL_JSON)
	$(PY) -m acorn.design_cdl $(1) $$@
$(B)/pex/$(1)/$(1).pex.spice: $(B)/gds/$(1).gds $(B)/cdl/$(1).cdl signoff/pex.py
	$(PY) -m signoff.pex $$< $(1) $$(@D) --cdl $(B)/cdl/$(1).cdl --hier
$(1)_DEPS := $(CELL_PEX) $(B)/pex/$(1)/$(1).pex.spice
$(1)_SIM := $$($(1)_DEPS:%=--netlist %) --design $(1) --chain-cell $(1)
$(B)/sim/$(1)_%.json: $$($(1)_DEPS)
	mkdir -p $$(@D)
	$(PY) -m signoff.sim.chain --corner $$* --freq $(FREQ) --warm $(WARM) --steps 200 $$($(1)_SIM) \
	  --out $$@.tmp > /dev/null || { cat $$@.tmp; exit 1; }
	mv $$@.tmp $$@
$(B)/verilog/$(1)/%/bits.json: liberty/acorn_pal_%.lib $(VERILOG_SRC)
	$(PY) -m signoff.verilog.run --design $(1) --freq $(FREQ) --lib $$< --out $$@ --samples 32 --drop $(RTL_DROP)
$(B)/sim/compare_$(1)_%.txt: $(B)/sim/$(1)_%.json $(B)/verilog/$(1)/%/bits.json
	$(PY) -m signoff.sim.compare_rtl $$^ --drop $(RTL_DROP) > $$@.tmp || { cat $$@.tmp; exit 1; }
	mv $$@.tmp $$@
$(B)/sim/grid_$(1).json: $$($(1)_DEPS) $(GRID_DEPS) signoff/sim/grid_points_$(1).txt
	$(PY) -m signoff.sim.grid $$($(1)_SIM) --points signoff/sim/grid_points_$(1).txt --group grid_$(1) \
	  --workers $(WORKERS) --out $$@.tmp > /dev/null
	mv $$@.tmp $$@
$(B)/reports/grid_$(1).txt: $(B)/sim/grid_$(1).json signoff/sim/gridreport.py
	$(PY) -m signoff.sim.gridreport $$< --out $$@
endef
$(foreach d,$(DESIGNS),$(eval $(call DESIGN_RULES,$(d))))

