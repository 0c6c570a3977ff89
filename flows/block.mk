# The block flow (`make block`): RTL -> yosys -> OpenROAD (pnr.tcl, route.tcl) -> merged GDS ->
# sign-off checks, each a JSON under build/block/ (asserted by tests/test_block.py).
# Called from flows/signoff.mk with PY and LIB (the library GDS) set.
TOP      ?= pilar_block
B        := build/block
BF       := flows/block
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# the cell LEF written from the same GDS that is merged (equal to lib/pilar.lef when lib/ is current)
CELL_LEF := build/views/pilar.lef
LIB_TT   := lib/pilar__tt_025C_1v80.lib
# die and core (um); the core on the 0.46 x 2.72 grid, 18 rows
DIE      := 0 0 70 70
CORE     := 9.66 10.88 59.80 59.84
BLOCK_PY := $(PY) -m pilar.signoff.block
export TECH_LEF CELL_LEF TOP DIE CORE

.PHONY: block block-views block-checks
block: block-checks

$(B)/$(TOP).syn.v: blocks/$(TOP).v $(LIB_TT) $(BF)/synth.tcl
	@mkdir -p $(B)
	$(BLOCK_PY) synth $< $@

$(B)/grt.odb: $(B)/$(TOP).syn.v $(CELL_LEF) $(LIB_TT) $(BF)/pnr.tcl $(BF)/pdn.tcl $(BF)/$(TOP).sdc
	$(BLOCK_PY) pnr $(B)/$(TOP).syn.v

$(B)/$(TOP).def: $(B)/grt.odb $(BF)/route.tcl
	$(BLOCK_PY) route

$(B)/$(TOP).gds: $(B)/$(TOP).def $(LIB) $(BF)/merge.py
	$(BLOCK_PY) merge $(LIB)

CHECKS := coverage rails drc lvs sta gls
block-checks: $(CHECKS:%=$(B)/%.json)
	$(BLOCK_PY) report

$(B)/coverage.json $(B)/rails.json: $(B)/$(TOP).def pilar/cells.py pilar/signoff/block.py
	$(BLOCK_PY) $(basename $(notdir $@))
$(B)/drc.json: $(B)/$(TOP).gds pilar/signoff/drc.py
	$(BLOCK_PY) drc
$(B)/lvs.json: $(B)/$(TOP).gds pilar/signoff/lvs.py flows/magic_extract.tcl
	$(BLOCK_PY) lvs
$(B)/sta.json: $(B)/$(TOP).def $(BF)/sta.tcl
	$(BLOCK_PY) sta
$(B)/gls.json: $(B)/$(TOP).def blocks/$(TOP)_tb.v lib/pilar.v
	$(BLOCK_PY) gls
