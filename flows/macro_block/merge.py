"""Merge the macro test block into GDS (flows/block/merge.py with a block macro): the DEF read
with the kit's tech LEF, our cell LEF and the macro's LEF; every cell abstract replaced by its
cell from our library GDS and the macro's abstract by the routed macro's GDS (its own copies of
our cells must equal the library's: one cell per name in the result); layers mapped by the kit's
KLayout map file (read from $PDK_ROOT at run time).

  python flows/macro_block/merge.py DEF TECH_LEF CELL_LEF MACRO_LEF LIB_GDS MACRO_GDS MACRO MAP_FILE TOP OUT_GDS
"""
import os
import sys

import klayout.db as kdb


def fail(msg):
    raise SystemExit(f"merge: {msg}")


def same_cell(a, b):
    """True when two cells (of two layouts) hold the same shapes and labels on every layer,
    flattened."""
    la, lb = a.layout(), b.layout()
    layers = {(i.layer, i.datatype) for lay in (la, lb) for i in lay.layer_infos()}
    for ld in layers:
        ia, ib = la.find_layer(*ld), lb.find_layer(*ld)
        ra = kdb.Region(a.begin_shapes_rec(ia)) if ia is not None else kdb.Region()
        rb = kdb.Region(b.begin_shapes_rec(ib)) if ib is not None else kdb.Region()
        if not (ra ^ rb).is_empty():
            return False
        ta = sorted(str(x) for x in kdb.Texts(a.begin_shapes_rec(ia)).each()) if ia is not None else []
        tb = sorted(str(x) for x in kdb.Texts(b.begin_shapes_rec(ib)).each()) if ib is not None else []
        if ta != tb:
            return False
    return True


def library(lib_gds, macro_gds, macro):
    """One layout with every library cell and the macro (with its subcells): a subcell of the
    macro that the library has too must be the same cell (else the merged GDS would hold two
    different cells of one name)."""
    lib = kdb.Layout()
    lib.read(lib_gds)
    mac = kdb.Layout()
    mac.read(macro_gds)
    if not mac.has_cell(macro):
        fail(f"{macro_gds} has no cell {macro}")
    if abs(lib.dbu - mac.dbu) > 1e-12:
        fail(f"database units differ: {lib_gds} {lib.dbu}, {macro_gds} {mac.dbu}")
    top = mac.cell(macro)
    sub = {mac.cell(i).name: mac.cell(i) for i in top.called_cells()}
    differ = [n for n, c in sorted(sub.items()) if lib.has_cell(n) and not same_cell(c, lib.cell(n))]
    if differ:
        fail(f"{macro_gds}'s cells {differ} differ from those of {lib_gds}: rebuild the macro "
             f"from this library")
    if lib.has_cell(macro):
        fail(f"{lib_gds} already has a cell {macro}")
    foreign = sorted(n for n in sub if not lib.has_cell(n))
    if foreign:
        fail(f"{macro_gds}: {macro} uses cells {foreign} that {lib_gds} has not")
    # copy the macro's top cell into the library layout: its shapes, and its instances of the
    # library's cells (checked equal above)
    target = lib.create_cell(macro)
    for info in mac.layer_infos():
        target.shapes(lib.layer(info)).insert(top.shapes(mac.find_layer(info)))
    for inst in top.each_inst():
        arr = inst.cell_inst.dup()
        arr.cell_index = lib.cell(mac.cell(arr.cell_index).name).cell_index()
        target.insert(arr)
    return lib


def merge(def_file, tech_lef, cell_lef, macro_lef, lib_gds, macro_gds, macro, map_file, top, out):
    lib = library(lib_gds, macro_gds, macro)
    cfg = kdb.LEFDEFReaderConfiguration()
    cfg.lef_files = [os.path.abspath(p) for p in (tech_lef, cell_lef, macro_lef)]
    cfg.map_file = map_file
    cfg.read_lef_with_def = False
    cfg.macro_layouts = [lib]
    cfg.macro_resolution_mode = 2          # cells from the GDS (FOREIGN), never the LEF
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    opts = kdb.LoadLayoutOptions()
    opts.lefdef_config = cfg
    ly = kdb.Layout()
    ly.read(def_file, opts)
    tops = [c for c in ly.top_cells() if c.name == top]
    if not tops:
        fail(f"{def_file}: no top cell {top} (found {[c.name for c in ly.top_cells()]})")
    children = [ly.cell(i) for i in tops[0].each_child_cell()]
    empty = [c.name for c in children if c.bbox().empty()]
    if empty:
        fail(f"cells without layout in the merged block: {sorted(set(empty))}")
    if macro not in {c.name for c in children}:
        fail(f"{def_file}: no instance of {macro}")
    # one cell per name: a renamed copy (KLayout's "$1" suffix) would be a cell LVS does not know
    names = [ly.cell(i).name for i in tops[0].called_cells()]
    dup = sorted(n for n in names if "$" in n)
    if dup:
        fail(f"cells copied twice under new names: {dup}")
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(tops[0].cell_index())
    tmp = out + ".tmp"
    ly.write(tmp, opts)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) != 11:
        sys.exit(__doc__)
    merge(*sys.argv[1:])
