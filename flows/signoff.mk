# Per-cell sign-off targets; called by the top Makefile with PY and LIB set.
# One result file per cell and verb under build/signoff/<cell>/; `-k` lets one failing cell
# not stop the others (the tests report it).
CELLS := $(shell $(PY) -m pilar.cells)
SEU_CELLS := $(shell $(PY) -m pilar.cells seu)
SEU_CORNERS := tt ss ff
SEU_CASES := $(basename $(notdir $(wildcard tests/cases/seu_*.json)))
S     := build/signoff
SRC   := $(wildcard pilar/*.py pilar/layout/*.py)

.PHONY: gds drc lvs pex sim copycheck seu compare kitcmp report
.SECONDEXPANSION:
gds: $(LIB)
$(LIB): $(SRC)
	$(PY) -m pilar.build gds $@

drc:       $(CELLS:%=$(S)/%/drc.json)
lvs:       $(CELLS:%=$(S)/%/lvs.json)
pex:       $(CELLS:%=$(S)/%/pex.spice)
sim:       $(CELLS:%=$(S)/%/sim.json)
copycheck: $(CELLS:%=$(S)/%/copy.json)
seu:       $(foreach c,$(SEU_CELLS),$(SEU_CORNERS:%=$(S)/$(c)/seu_%.json)) \
           $(SEU_CASES:%=$(S)/damaged/%.json)

$(S)/%/drc.json: $(LIB) flows/magic_drc.tcl pilar/signoff/drc.py
	$(PY) -m pilar.signoff.drc $(LIB) $* $@
$(S)/%/lvs.json: $(LIB) cells/$$*/$$*.spice flows/magic_extract.tcl pilar/signoff/lvs.py
	$(PY) -m pilar.signoff.lvs $(LIB) $* $@
$(S)/%/pex.spice: $(LIB) flows/magic_extract.tcl
	$(PY) -m pilar.signoff.extract pex $(LIB) $* $@
$(S)/%/sim.json: $(S)/%/pex.spice cells/$$*/$$*.v pilar/signoff/sim.py
	$(PY) -m pilar.signoff.sim $* $< $@
$(S)/%/copy.json: $(LIB) pilar/signoff/copycheck.py
	$(PY) -m pilar.signoff.copycheck $(LIB) $* $@

# SEU suite per corner; damaged copies (tests/cases/seu_*.json) at tt, at the intact charge
define seu_corner
$(S)/%/seu_$(1).json: $(S)/%/pex.spice pilar/signoff/seu.py
	$(PY) -m pilar.signoff.seu $$* $$< $(1) $$@
endef
$(foreach k,$(SEU_CORNERS),$(eval $(call seu_corner,$(k))))
$(S)/damaged/seu_dnul_%.json: tests/cases/seu_dnul_%.json $(S)/pilar__dnul_1/seu_tt.json $(LIB)
	$(PY) -m pilar.signoff.seu damaged $(LIB) $< $(S)/pilar__dnul_1/seu_tt.json $@

# pilar__dnul_1 beside the kit's dlxtp_1 in one bench (reports/dnul.md)
compare: $(S)/compare.json
$(S)/compare.json: $(LIB) pilar/signoff/compare.py
	$(PY) -m pilar.signoff.compare $@

# pilar__cmp4_1 beside the yosys + abc mapping of its Verilog onto the kit (reports/cmp4.md)
kitcmp: $(S)/kitcmp.json
$(S)/kitcmp.json: $(LIB) pilar/signoff/kitcmp.py flows/cmp4_kit.tcl cells/pilar__cmp4_1/pilar__cmp4_1.v
	$(PY) -m pilar.signoff.kitcmp $@

report:
	$(PY) -m pilar.signoff.report
