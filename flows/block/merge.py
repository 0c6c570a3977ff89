"""Merge a routed block into GDS: the DEF read with the kit's tech LEF and our cell LEF, every
cell abstract replaced by its cell from our library GDS, layers mapped by the kit's KLayout map
file (read from $PDK_ROOT at run time).

  python flows/block/merge.py DEF TECH_LEF CELL_LEF LIB_GDS MAP_FILE TOP OUT_GDS
"""
import os
import sys

import klayout.db as kdb


def merge(def_file, tech_lef, cell_lef, lib_gds, map_file, top, out):
    lib = kdb.Layout()
    lib.read(lib_gds)
    cfg = kdb.LEFDEFReaderConfiguration()
    cfg.lef_files = [os.path.abspath(tech_lef), os.path.abspath(cell_lef)]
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
        raise SystemExit(f"{def_file}: no top cell {top} (found {[c.name for c in ly.top_cells()]})")
    # every cell the block places must be a library cell with shapes, not an empty abstract
    children = [ly.cell(i) for i in tops[0].each_child_cell()]
    empty = [c.name for c in children if c.bbox().empty()]
    if empty:
        raise SystemExit(f"cells without layout in the merged block: {sorted(set(empty))}")
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(tops[0].cell_index())
    tmp = out + ".tmp"
    ly.write(tmp, opts)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) != 8:
        sys.exit(__doc__)
    merge(*sys.argv[1:])
