# Per-cell sign-off targets; called by the top Makefile with PY and LIB set.
# One result file per cell and verb under build/signoff/<cell>/; `-k` lets one failing cell
# not stop the others (the tests report it).
CELLS := $(shell $(PY) -m pilar.cells)
SEU_CELLS := $(shell $(PY) -m pilar.cells seu)
LOGIC_CELLS := $(shell $(PY) -m pilar.cells logic)
HOLD_CELLS := $(shell $(PY) -m pilar.cells holds)
SEU_CORNERS := ss tt ff     # ss first: the 1 ms hold run waits for it
SEU_CASES := $(basename $(notdir $(wildcard tests/cases/seu_*.json)))
S     := build/signoff
SRC   := $(wildcard pilar/*.py pilar/layout/*.py)

.PHONY: gds drc lvs pex sim copycheck seu compare report logic kitcmp mutants
.SECONDEXPANSION:
# the library: each slow cell (the routed matrix cells) in a process of its own, slowest first,
# the quick rest in one process (a process pays about 6 CPU s to load the PDKMaster technology);
# every cell written atomically to a GDS of its own, then joined: the stage takes about as long as
# its slowest cell, not the sum
GDS_ALONE := pilar__dnulk_1 pilar__cmp4_1 pilar__dnul_1 pilar__xor3_1
GDS_REST := $(filter-out $(GDS_ALONE),$(CELLS))
gds: $(LIB)
$(LIB): $(GDS_ALONE:%=build/gds/cells/%.gds) build/gds/cells/rest.done pilar/build.py
	$(PY) -m pilar.build join $@ $(CELLS:%=build/gds/cells/%.gds)
build/gds/cells/%.gds: $(SRC)
	$(PY) -m pilar.build cell $* $@
build/gds/cells/rest.done: $(SRC)
	$(PY) -m pilar.build cells build/gds/cells $(GDS_REST) && touch $@

drc:       $(CELLS:%=$(S)/%/drc.json)
lvs:       $(CELLS:%=$(S)/%/lvs.json)
pex:       $(CELLS:%=$(S)/%/pex.spice)
sim:       $(CELLS:%=$(S)/%/sim.json) $(HOLD_CELLS:%=$(S)/%/retention.json)
copycheck: $(CELLS:%=$(S)/%/copy.json)
seu:       $(foreach c,$(SEU_CELLS),$(SEU_CORNERS:%=$(S)/$(c)/seu_%.json)) \
           $(SEU_CASES:%=$(S)/damaged/%.json) $(SEU_CELLS:%=$(S)/%/hold_ss.json)

$(S)/%/drc.json: $(LIB) flows/magic_drc.tcl pilar/signoff/drc.py
	$(PY) -m pilar.signoff.drc $(LIB) $* $@
$(S)/%/lvs.json: $(LIB) cells/$$*/$$*.spice flows/magic_extract.tcl pilar/signoff/lvs.py
	$(PY) -m pilar.signoff.lvs $(LIB) $* $@
# re-extracted whenever the library GDS is newer, but rewritten only if the netlist changed, so
# that what reads it (sim, seu, char) reruns only for cells whose layout changed
$(S)/%/pex.spice: $(LIB) flows/magic_extract.tcl
	$(PY) -m pilar.signoff.extract pex $(LIB) $* $@
$(S)/%/sim.json: $(S)/%/pex.spice cells/$$*/$$*.v pilar/signoff/sim.py
	$(PY) -m pilar.signoff.sim $* $< $@
# 1 ms of hold at ss, 100 C, in every hold state (pilar.signoff.sim retention)
$(S)/%/retention.json: $(S)/%/pex.spice cells/$$*/$$*.v pilar/signoff/sim.py
	$(PY) -m pilar.signoff.sim retention $* $< $@
$(S)/%/copy.json: $(LIB) pilar/signoff/copycheck.py
	$(PY) -m pilar.signoff.copycheck $(LIB) $* $@

# SEU suite per corner; damaged copies (tests/cases/seu_*.json) at tt, at the intact charge
define seu_corner
$(S)/%/seu_$(1).json: $(S)/%/pex.spice pilar/signoff/seu.py
	$(PY) -m pilar.signoff.seu $$* $$< $(1) $$@
endef
$(foreach k,$(SEU_CORNERS),$(eval $(call seu_corner,$(k))))
# every pair, then 1 ms of hold at ss (100 C), at the charge of the ss run
$(S)/%/hold_ss.json: $(S)/%/pex.spice $(S)/%/seu_ss.json pilar/signoff/seu.py
	$(PY) -m pilar.signoff.seu hold $* $< $(S)/$*/seu_ss.json $@
$(S)/damaged/seu_dnul_%.json: tests/cases/seu_dnul_%.json $(S)/pilar__dnul_1/seu_tt.json $(LIB)
	$(PY) -m pilar.signoff.seu damaged $(LIB) $< $(S)/pilar__dnul_1/seu_tt.json $@

# pilar__dnul_1 beside the kit's dlxtp_1 in one bench (reports/dnul.md)
compare: $(S)/compare.json
$(S)/compare.json: $(S)/pilar__dnul_1/pex.spice pilar/signoff/compare.py
	$(PY) -m pilar.signoff.compare $< $@

# rise/fall of every arc and the kit neighbours, per bench cell (reports/logic.md)
logic: $(LOGIC_CELLS:%=$(S)/%/logic.json)
	$(PY) -m pilar.signoff.logic report
$(S)/%/logic.json: $(S)/%/pex.spice pilar/signoff/logic.py
	$(PY) -m pilar.signoff.logic $* $< $@

# pilar__cmp4_1 beside the yosys + abc mapping of its Verilog onto the kit (reports/cmp4.md)
kitcmp: $(S)/kitcmp.json
$(S)/kitcmp.json: $(S)/pilar__cmp4_1/pex.spice pilar/signoff/kitcmp.py flows/cmp4_kit.tcl cells/pilar__cmp4_1/pilar__cmp4_1.v
	$(PY) -m pilar.signoff.kitcmp $< $@

report:
	$(PY) -m pilar.signoff.report

# Library views (pilar/views/): written under build/views/; `make views` at the top copies them
# to lib/, and tests/test_views.py asserts that lib/ equals a fresh build/views/.
V := build/views
VIEW_CORNERS := $(shell $(PY) -m pilar.views.char corners)
VIEW_LIBS := $(foreach k,$(VIEW_CORNERS),$(V)/$(word 2,$(subst :, ,$(k))).lib)
.PHONY: lef char lib views
lef:   $(V)/pilar.lef $(V)/lef_check.json
char:  $(foreach k,$(VIEW_CORNERS),$(CELLS:%=$(S)/%/char_$(word 1,$(subst :, ,$(k))).json))
# the longest characterizations first, so that no core idles at the end of the stage
CHAR_FIRST := pilar__cmp4_1 pilar__dnulk_1 pilar__dnul_1
lib:   $(foreach k,$(VIEW_CORNERS),$(CHAR_FIRST:%=$(S)/%/char_$(word 1,$(subst :, ,$(k))).json)) $(VIEW_LIBS)
views: lef lib $(V)/pilar.v $(V)/interp.json $(V)/sweep.json $(V)/sta.json $(V)/openroad.json $(V)/yosys.json

$(V)/pilar.lef: $(LIB) pilar/views/lef.py
	$(PY) -m pilar.views.lef write $(LIB) $@
$(V)/lef_check.json: $(V)/pilar.lef
	$(PY) -m pilar.views.lef check $(LIB) $< $@
$(V)/pilar.v: $(foreach c,$(CELLS),cells/$(c)/$(c).v) pilar/views/verilog.py
	$(PY) -m pilar.views.verilog $@
define view_corner
$(S)/%/char_$(1).json: $(S)/%/pex.spice pilar/views/char.py
	$(PY) -m pilar.views.char $$* $$< $(1) $$@
$(V)/$(2).lib: $(CELLS:%=$(S)/%/char_$(1).json) pilar/views/liberty.py
	$(PY) -m pilar.views.liberty $(1) $$@ $(CELLS:%=$(S)/%/char_$(1).json)
endef
$(foreach k,$(VIEW_CORNERS),$(eval $(call view_corner,$(word 1,$(subst :, ,$(k))),$(word 2,$(subst :, ,$(k))))))
# checks of the views: an arc per cell re-simulated between index points (drawn from the seed
# in pilar/views/check.py, printed; SEED=n or SEED=random draws another), the weak region swept,
# OpenSTA on every Liberty, yosys/abc mapping proved equivalent
$(V)/interp.json: $(VIEW_LIBS) pilar/views/check.py .FORCE
	$(PY) -m pilar.views.check interp $(or $(SEED),default) $@
$(V)/sweep.json: $(VIEW_LIBS) pilar/views/check.py
	$(PY) -m pilar.views.check sweep $@
$(V)/sta.json: $(VIEW_LIBS) $(V)/pilar.v pilar/views/check.py
	$(PY) -m pilar.views.check sta $@
$(V)/openroad.json: $(V)/pilar.lef $(VIEW_LIBS) pilar/views/check.py
	$(PY) -m pilar.views.check openroad $@
$(V)/yosys.json: $(VIEW_LIBS) $(V)/pilar.v pilar/views/check.py
	$(PY) -m pilar.views.check yosys $@
.PHONY: .FORCE
.FORCE:

# Mutation run (pilar/signoff/mutants.py): each damage kind at a place drawn from each of the
# repository's seeds (mutants.SEEDS; MUTANT_SEED=n or random runs that one instead), one job per
# kind and seed, then the table (build/mutants/mutants.json). No seed given: the same run.
M := build/mutants
MUTANT_KINDS := $(shell $(PY) -m pilar.signoff.mutants kinds)
MUTANT_SEEDS := $(shell $(PY) -m pilar.signoff.mutants seeds $(MUTANT_SEED))
MUTANT_JOBS := $(foreach k,$(MUTANT_KINDS),$(MUTANT_SEEDS:%=$(M)/$(k)_%.json))
mutants: $(M)/mutants.json
$(M)/mutants.json: $(MUTANT_JOBS) pilar/signoff/mutants.py
	$(PY) -m pilar.signoff.mutants table $@ $(MUTANT_JOBS)
$(MUTANT_JOBS): $(M)/%.json: $(LIB) pilar/signoff/mutants.py pilar/signoff/damage.py
	$(PY) -m pilar.signoff.mutants run $* $@
# what the damages compare with: every extracted netlist (Liberty arcs), the LEF, the intact SEU run
$(filter $(M)/liberty_%,$(MUTANT_JOBS)): $(CELLS:%=$(S)/%/pex.spice)
$(filter $(M)/lef_%,$(MUTANT_JOBS)): $(V)/pilar.lef
$(filter $(M)/seu_%,$(MUTANT_JOBS)): $(S)/pilar__dnul_1/seu_tt.json

# The block (flows/block.mk): a routed block that uses every cell, and its sign-off.
.PHONY: block
block: $(V)/pilar.lef $(LIB)
	@$(MAKE) --no-print-directory -f flows/block.mk PY=$(PY) LIB=$(LIB) block

# The register macro pilar_regs4x8 (pilar/macro/, reports/macro.md): placement with routing
# channels (place.py), the tiled GDS with its power (layout.py), routed by OpenROAD on that
# placement (route.py, flows/macro/route.tcl), merged into the routed GDS (flows/macro/merge.py),
# and the checks: DRC and LVS of the tiling (cells and power), DRC, rails and LVS of the routed
# macro (signoff.py), the structure against the behavioural model, the extracted-cell
# simulation at tt and ss, and a Liberty derived from it. `macro-gds` (the tiled and the routed
# GDS) is the part that `make` (the library) builds.
MB := build/macro
MACRO_TOP := pilar_regs4x8
MACRO_CELLS := pilar__dnul_1 pilar__xor3_1 pilar__cmp4_1 pilar__inv_1 pilar__nand2_1 pilar__nor2_1 pilar__buf_2
MP := pilar/macro
MACRO_STRUCT := $(MP)/netlist.py $(MP)/place.py
MACRO_MODEL := macros/$(MACRO_TOP)/$(MACRO_TOP).v
# the placement reads the cells' met3 pin shapes from the committed LEF (place.blocking_pins);
# the router reads the LEF written from the library GDS that is merged
MACRO_PLACE := $(MACRO_STRUCT) lib/pilar.lef
.PHONY: macro macro-gds macro-full
macro-gds: $(MB)/$(MACRO_TOP)_tiled.gds $(MB)/$(MACRO_TOP).struct.v $(MB)/$(MACRO_TOP).gds
# `make test` (stage macro): everything but the parity-tree skew steps (16 steps per corner)
macro: macro-gds $(MB)/drc.json $(MB)/lvs.json $(MB)/logic.json $(MB)/quick_tt.json $(MB)/quick_ss.json \
       $(MB)/route.json $(MB)/routed_drc.json $(MB)/routed_lvs.json $(MB)/lef.json $(MB)/in_block.json
	$(PY) -m pilar.macro.report
# the whole sequence (52 steps per corner, with the skew steps) and the Liberty derived from it
macro-full: macro $(MB)/sim_tt.json $(MB)/sim_ss.json \
       $(MB)/$(MACRO_TOP)__tt_025C_1v80.lib $(MB)/$(MACRO_TOP)__ss_100C_1v60.lib $(MB)/sta.json
	$(PY) -m pilar.macro.report
$(MB)/$(MACRO_TOP)_tiled.gds: $(LIB) $(MACRO_PLACE) $(MP)/layout.py
	$(PY) -m pilar.macro.layout gds $(LIB) $@
$(MB)/$(MACRO_TOP).struct.v: $(MP)/netlist.py
	$(PY) -m pilar.macro.netlist verilog $@
$(MB)/drc.json: $(MB)/$(MACRO_TOP)_tiled.gds pilar/signoff/drc.py $(MP)/layout.py
	$(PY) -m pilar.macro.layout drc $< $@
$(MB)/lvs.json: $(MB)/$(MACRO_TOP)_tiled.gds flows/magic_extract.tcl $(MP)/lvs.py
	$(PY) -m pilar.macro.lvs $< $@
# the routed macro: fixed-placement DEF, OpenROAD (detailed route capped by its iteration
# count), merge, sign-off
$(MB)/$(MACRO_TOP).fixed.def: $(MACRO_PLACE) $(MP)/layout.py $(MP)/route.py
	$(PY) -m pilar.macro.route def $@
$(MB)/$(MACRO_TOP).def $(MB)/route.json &: $(MB)/$(MACRO_TOP).fixed.def $(V)/pilar.lef flows/macro/route.tcl flows/block/step.tcl
	$(PY) -m pilar.macro.route route $<
$(MB)/$(MACRO_TOP).gds: $(MB)/$(MACRO_TOP).def $(MB)/$(MACRO_TOP)_tiled.gds flows/macro/merge.py $(MP)/signoff.py
	$(PY) -m pilar.macro.signoff merge $(LIB) $< $(MB)/$(MACRO_TOP)_tiled.gds $@
$(MB)/routed_drc.json: $(MB)/$(MACRO_TOP).gds $(MB)/$(MACRO_TOP).def pilar/signoff/drc.py $(MP)/signoff.py
	$(PY) -m pilar.macro.signoff drc $< $(MB)/$(MACRO_TOP).def $@
$(MB)/routed_lvs.json: $(MB)/$(MACRO_TOP).gds flows/magic_extract.tcl $(MP)/signoff.py $(foreach c,$(MACRO_CELLS),cells/$(c)/$(c).spice)
	$(PY) -m pilar.macro.signoff lvs $< $@
# the macro's LEF from the routed GDS (committed as lib/pilar_regs4x8.lef by `make views`)
$(MB)/$(MACRO_TOP).lef: $(MB)/$(MACRO_TOP).gds pilar/views/lef.py $(MP)/views.py
	$(PY) -m pilar.macro.views lef $< $@
$(MB)/lef.json: $(MB)/$(MACRO_TOP).gds $(MB)/$(MACRO_TOP).lef $(V)/pilar.lef
	$(PY) -m pilar.macro.views lefcheck $< $(MB)/$(MACRO_TOP).lef $@
# the macro in a block (pilar/macro/inblock.py, flows/macro_block/, blocks/pilar_macro_top.v):
# OpenROAD places it from its LEF among a few cells and routes 17 of its pins; the merged GDS
# through Magic, KLayout and netgen
MACRO_BLOCK := $(wildcard flows/macro_block/*.tcl flows/macro_block/*.py)
$(MB)/in_block.json: $(MB)/$(MACRO_TOP).lef $(MB)/$(MACRO_TOP).gds $(V)/pilar.lef $(LIB) \
        blocks/pilar_macro_top.v $(MACRO_BLOCK) flows/block/step.tcl $(MP)/inblock.py $(MP)/netlist.py \
        lib/pilar__tt_025C_1v80.lib flows/magic_drc.tcl flows/magic_extract.tcl pilar/signoff/drc.py
	$(PY) -m pilar.macro.inblock $@
$(MB)/logic.json: $(MP)/netlist.py $(MP)/sim.py $(MACRO_MODEL) lib/pilar.v
	$(PY) -m pilar.macro.sim logic $@
$(MB)/sim_%.json: $(MACRO_CELLS:%=$(S)/%/pex.spice) $(MP)/netlist.py $(MP)/sim.py $(MACRO_MODEL)
	$(PY) -m pilar.macro.sim $* $@
$(MB)/quick_%.json: $(MACRO_CELLS:%=$(S)/%/pex.spice) $(MP)/netlist.py $(MP)/sim.py $(MACRO_MODEL)
	$(PY) -m pilar.macro.sim quick_$* $@
$(MB)/$(MACRO_TOP)__tt_025C_1v80.lib: $(MB)/sim_tt.json $(MP)/views.py
	$(PY) -m pilar.macro.views liberty tt $< $@
$(MB)/$(MACRO_TOP)__ss_100C_1v60.lib: $(MB)/sim_ss.json $(MP)/views.py
	$(PY) -m pilar.macro.views liberty ss $< $@
$(MB)/sta.json: $(MB)/$(MACRO_TOP)__tt_025C_1v80.lib $(MB)/$(MACRO_TOP)__ss_100C_1v60.lib
	$(PY) -m pilar.macro.views check $@ $(filter %.lib,$^)
