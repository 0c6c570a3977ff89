# The register macro in a block (pilar/macro/inblock.py, flows/macro_block/): OpenROAD places
# pilar_regs4x8 from its LEF as a FIXED block macro among a few cells (blocks/pilar_macro_top.v),
# joins its power straps to the grid, routes 17 of its signal pins (9 driven or read, 8 tied);
# the merged GDS (our cells and the routed macro) through Magic drc(full), the kit's KLayout
# deck and netgen LVS. One result:
# build/macro/in_block.json (asserted by test_macro_in_block).
# To paste into flows/signoff.mk's macro section (after the rule of $(MB)/$(MACRO_TOP).lef),
# and add $(MB)/in_block.json to the prerequisites of `macro:`. Uses MB, MP, MACRO_TOP, V, PY
# from there.
MACRO_BLOCK := $(wildcard flows/macro_block/*.tcl flows/macro_block/*.py)
$(MB)/in_block.json: $(MB)/$(MACRO_TOP).lef $(MB)/$(MACRO_TOP).gds $(V)/pilar.lef build/gds/pilar.gds \
        blocks/pilar_macro_top.v $(MACRO_BLOCK) flows/block/step.tcl $(MP)/inblock.py $(MP)/netlist.py \
        lib/pilar__tt_025C_1v80.lib flows/magic_drc.tcl flows/magic_extract.tcl pilar/signoff/drc.py
	$(PY) -m pilar.macro.inblock $@
