"""Merge the routed macro into GDS: the tiled GDS (cells from the library GDS, the power of
pilar/macro/layout.py, the prBoundary) with OpenROAD's signal routing added from the routed DEF
(read with the kit's tech LEF and our cell LEF, layers by the kit's KLayout map file from
$PDK_ROOT) and a met4 pin shape and label per I/O pin of the DEF. Top cell TOP.

  python flows/macro/merge.py ROUTED_DEF TILED_GDS TILED_TOP TECH_LEF CELL_LEF MAP_FILE TOP OUT_GDS
"""
import os
import re
import sys

import klayout.db as kdb

# what the router may draw: li1 (pads of the small cells' pins) up to met4, and the cuts
ROUTE_LAYERS = {(67, 20): "li1", (67, 44): "mcon", (68, 20): "met1", (68, 44): "via",
                (69, 20): "met2", (69, 44): "via2", (70, 20): "met3", (70, 44): "via3",
                (71, 20): "met4"}
PIN = {"met4": ((71, 20), (71, 16), (71, 5))}      # drawing, pin, label


def def_pins(text):
    """[(name, layer, (x0, y0, x1, y1) dbu)] of the DEF's signal pins (power pins are SPECIAL)."""
    block = text.split("\nPINS", 1)[1].split("\nEND PINS", 1)[0]
    out = []
    for item in re.split(r"\n\s*- ", block)[1:]:
        name = item.split()[0]
        if "+ SPECIAL" in item:
            continue
        m = re.search(r"\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", item)
        p = re.search(r"\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\w+)", item)
        if not m or not p:
            raise SystemExit(f"DEF pin {name}: no LAYER rectangle or no FIXED location")
        if p.group(3) != "N":
            raise SystemExit(f"DEF pin {name}: orientation {p.group(3)} (the macro writes N only)")
        if m.group(1) not in PIN:
            raise SystemExit(f"DEF pin {name} on {m.group(1)}: the macro's pins are on {list(PIN)}")
        x, y = int(p.group(1)), int(p.group(2))
        x0, y0, x1, y1 = (int(v) for v in m.group(2, 3, 4, 5))
        out.append((name, m.group(1), (x + x0, y + y0, x + x1, y + y1)))
    return out


def merge(def_file, tiled_gds, tiled_top, tech_lef, cell_lef, map_file, top, out):
    ly = kdb.Layout()
    ly.read(tiled_gds)
    base = ly.cell(tiled_top)
    if base is None:
        raise SystemExit(f"{tiled_gds}: no cell {tiled_top}")
    if ly.has_cell(top):
        raise SystemExit(f"{tiled_gds}: already has a cell {top}")
    base.name = top
    if base.bbox_per_layer(ly.layer(235, 4)).empty():
        raise SystemExit(f"{tiled_gds}: {tiled_top} has no prBoundary (235/4)")
    masters = {ly.cell(i).name for i in base.each_child_cell()}

    cfg = kdb.LEFDEFReaderConfiguration()
    cfg.lef_files = [os.path.abspath(tech_lef), os.path.abspath(cell_lef)]
    cfg.map_file = map_file
    cfg.read_lef_with_def = False
    cfg.produce_special_routing = False      # the power is the tiled GDS's own
    cfg.produce_pins = False                 # drawn below, with labels
    cfg.produce_lef_pins = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    opts = kdb.LoadLayoutOptions()
    opts.lefdef_config = cfg
    routed = kdb.Layout()
    routed.read(def_file, opts)
    tops = [c for c in routed.top_cells() if c.name == top]
    if not tops:
        raise SystemExit(f"{def_file}: no design {top} (found {[c.name for c in routed.top_cells()]})")
    rtop = tops[0]
    if abs(routed.dbu - ly.dbu) > 1e-9:
        raise SystemExit(f"database units differ: DEF {routed.dbu}, GDS {ly.dbu}")
    # the DEF's die area (KLayout's OUTLINE, 235/4) is the tiling's prBoundary
    outline = kdb.Layout.layer(routed, 235, 4)
    die = rtop.bbox_per_layer(outline)
    if die != base.bbox_per_layer(ly.layer(235, 4)):
        raise SystemExit(f"{def_file}: die area {die} is not the tiling's prBoundary "
                         f"{base.bbox_per_layer(ly.layer(235, 4))}")
    # the routing: every shape of the design and of its via cells, never the component cells
    n = 0
    for li in routed.layer_indexes():
        info = routed.get_info(li)
        if li == outline or info.datatype in (5, 16):
            continue            # the outline (checked above), pins and labels (drawn below)
        it = rtop.begin_shapes_rec(li)
        while not it.at_end():
            path = [e.cell_inst().cell_index for e in it.path()]
            if not it.shape().is_text() and not any(routed.cell(c).name in masters for c in path):
                key = (info.layer, info.datatype)
                if key not in ROUTE_LAYERS:
                    raise SystemExit(f"{def_file}: routing on layer {info} (the macro routes on "
                                     f"{sorted(set(ROUTE_LAYERS.values()))})")
                base.shapes(ly.layer(*key)).insert(it.shape().polygon.transformed(it.trans()))
                n += 1
            it.next()
    if n == 0:
        raise SystemExit(f"{def_file}: no signal routing found")
    # a met4 pin shape and its label for every signal pin (Magic makes the label a port)
    text = open(def_file).read()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    scale = 1 / (units * ly.dbu)
    pins = def_pins(text)
    for name, layer, (x0, y0, x1, y1) in pins:
        box = kdb.Box(*(round(v * scale) for v in (x0, y0, x1, y1)))
        draw, pin, label = PIN[layer]
        base.shapes(ly.layer(*draw)).insert(box)
        base.shapes(ly.layer(*pin)).insert(box)
        base.shapes(ly.layer(*label)).insert(kdb.Text(name, kdb.Trans(box.center().x, box.center().y)))
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_cell(base.cell_index())
    tmp = out + ".tmp"
    ly.write(tmp, opts)
    os.replace(tmp, out)
    print(f"{out}: {n} routing shapes, {len(pins)} pins")


if __name__ == "__main__":
    if len(sys.argv) != 9:
        sys.exit(__doc__)
    merge(*sys.argv[1:])
