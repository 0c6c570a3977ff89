"""Copy check: prove a PILAR cell is not (a near copy of) a sky130_fd_sc_hd cell.

For diff, poly, li1 and met1 the flattened cell is aligned at its boundary's
lower-left corner and compared against every kit cell, as is and mirrored
left-right, and with the kit cell shifted along the row by every whole number of
tracks that keeps the narrower cell inside the wider one (a kit cell moved by a
few tracks inside a wider boundary is still a copy):
ratio = sum(area(A xor B)) / sum(area(A or B)) over the layers.
A ratio <= THRESHOLD for any kit cell at any of these alignments means "equal or
too close". The check fails if the kit gave no cell to compare with, and it
records how many kit cells were compared (or bounded, below).
Also, no kit cell name may appear anywhere in our cell's hierarchy.

CLI: python -m pilar.signoff.copycheck LIB.gds CELL OUT.json
"""
import json
import os
import sys

import klayout.db as kdb

from pilar.cells import TRACK

THRESHOLD = 0.05
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]  # diff, poly, li1, met1
# Cell outline, first found wins: prBoundary (ours), 236/0 (where the kit's
# sky130_fd_sc_hd.gds actually draws it - it has no 235/4), areaid.sc; else bbox.
# Falling back to the bbox would misalign the kit cells: their rails stick out.
BOUNDARY = [(235, 4), (236, 0), (81, 4)]
KIT_PREFIX = "sky130_fd_sc_"


def kit_gds_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")


def _shapes(layout, cell, mirror=False):
    """Merged, origin-aligned regions (one per layer) of the flattened cell, and its outline's
    width (dbu)."""
    box = kdb.Box()
    for ln, dt in BOUNDARY:
        bi = layout.find_layer(ln, dt)
        if bi is not None and box.empty():
            box = kdb.Region(cell.begin_shapes_rec(bi)).bbox()
    if box.empty():
        box = cell.bbox()
    # Move lower-left to origin; when mirroring (x -> -x), the old right edge
    # becomes the new left edge, so shift by +right instead of -left.
    t = (kdb.Trans(kdb.Trans.M90, kdb.Vector(box.right, -box.bottom)) if mirror
         else kdb.Trans(kdb.Vector(-box.left, -box.bottom)))
    regs = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        regs.append(r.merged().transformed(t))
    return regs, 0 if box.empty() else box.width()


_KIT = {}  # path -> (names, [(name, regions, areas)]); the kit GDS is large, load once


def _load_kit(path):
    if path not in _KIT:
        ly = kdb.Layout()
        ly.read(path)
        if abs(ly.dbu - 0.001) > 1e-9:  # regions are compared in dbu
            raise ValueError(f"{path}: dbu {ly.dbu} != 0.001")
        entries = []
        for c in ly.each_cell():
            regs, width = _shapes(ly, c)
            if any(not r.is_empty() for r in regs):   # a cell with nothing to compare is no kit cell
                entries.append((c.name, regs, [r.area() for r in regs], width))
        _KIT[path] = ({c.name for c in ly.each_cell()}, entries)
    return _KIT[path]


def _ratio(a, b, area_a, area_b):
    """XOR over union from one boolean per layer: with the overlap I of merged regions A and B,
    xor = A + B - 2I and union = A + B - I (integer dbu^2 areas, so exactly the same ratio as the
    XOR and the merged OR themselves)."""
    both = sum((ra & rb).area() for ra, rb in zip(a, b))
    total = sum(area_a) + sum(area_b)
    u = total - both
    return (total - 2 * both) / u if u else 0.0  # both empty on all layers: identical


def check(gds_path, cell_name, kit_gds=None):
    kit_gds = kit_gds or kit_gds_path()
    for what, p in (("GDS", gds_path), ("kit GDS", kit_gds)):
        if not os.path.isfile(p):
            raise FileNotFoundError(f"{what} not found: {p}")
    ly = kdb.Layout()
    ly.read(gds_path)
    cell = ly.cell(cell_name)
    if cell is None:
        raise LookupError(f"cell {cell_name!r} not found in {gds_path}")
    if abs(ly.dbu - 0.001) > 1e-9:
        raise ValueError(f"{gds_path}: dbu {ly.dbu} != 0.001 (kit dbu)")
    kit_names, kit = _load_kit(kit_gds)

    # Name check: the cell itself and every cell it instantiates, at any depth.
    hier = [cell_name] + [ly.cell(ci).name for ci in cell.called_cells()]
    found = sorted({n for n in hier if n.startswith(KIT_PREFIX) or n in kit_names})

    (r0, width), (my, _) = _shapes(ly, cell), _shapes(ly, cell, mirror=True)
    areas = [r.area() for r in r0]  # mirroring and shifting keep the areas
    track = round(TRACK / ly.dbu)
    best, best_r, best_at, compared, bounded = None, float("inf"), None, 0, 0
    for name, regs, kareas, kwidth in kit:
        # Lower bound: xor >= |A-B| and union <= A+B per layer, so
        # sum|A-B| / sum(A+B) <= true ratio at every alignment.  Skip if it
        # cannot beat the threshold nor the best so far.
        den = sum(a + b for a, b in zip(areas, kareas))
        lb = sum(abs(a - b) for a, b in zip(areas, kareas)) / den if den else 0.0
        if lb > THRESHOLD and lb >= best_r:
            bounded += 1
            continue
        compared += 1
        for k in shifts(width, kwidth, track):
            moved = [r.moved(k * track, 0) for r in regs]
            for orient, ours in (("R0", r0), ("MY", my)):
                r = _ratio(ours, moved, areas, kareas)
                if r < best_r:
                    best, best_r, best_at = name, r, {"orient": orient, "shift_tracks": k}
    kit_cells = len(kit)
    return {"cell": cell_name, "closest": best, "closest_ratio": best_r, "closest_at": best_at,
            "kit_names_found": found, "kit_cells": kit_cells, "compared": compared,
            "bounded": bounded,
            "pass": kit_cells > 0 and compared + bounded == kit_cells and best_r > THRESHOLD
            and not found}


def shifts(width, kwidth, track):
    """Whole-track offsets of the kit cell's lower-left corner from ours that keep the narrower
    outline inside the wider one (0 alone when the widths are equal or off the track grid)."""
    room = (width - kwidth) // track if width >= kwidth else -((kwidth - width) // track)
    return range(0, room + 1) if room >= 0 else range(room, 1)


def _kit_layout(kit_cell):
    ly = kdb.Layout()
    ly.read(kit_gds_path())
    if ly.cell(kit_cell) is None:
        raise LookupError(f"kit cell {kit_cell!r} not found")
    return ly


def make_kit_copy(out_gds, kit_cell, our_name):
    """Damaged test input: the kit cell's geometry, flattened, renamed to our_name."""
    ly = _kit_layout(kit_cell)
    c = ly.cell(kit_cell)
    c.flatten(True)
    c.name = our_name
    c.write(out_gds)  # writes only this cell (and nothing else)


def make_kit_subcell(out_gds, kit_cell, our_name):
    """Damaged test input: our_name instantiating the kit cell unchanged."""
    ly = _kit_layout(kit_cell)
    top = ly.create_cell(our_name)
    top.insert(kdb.CellInstArray(ly.cell(kit_cell).cell_index(), kdb.Trans()))
    top.write(out_gds)  # top plus its (kit) hierarchy only


def make_kit_shifted(out_gds, kit_cell, our_name, tracks):
    """Damaged test input: the kit cell's geometry, flattened, moved right by `tracks` inside an
    outline (prBoundary) that many tracks wider: not aligned at the lower-left corner."""
    ly = _kit_layout(kit_cell)
    c = ly.cell(kit_cell)
    c.flatten(True)
    c.name = our_name
    outline = kdb.Region(c.begin_shapes_rec(ly.layer(236, 0))).bbox()
    dx = round(tracks * TRACK / ly.dbu)
    c.transform(kdb.Trans(kdb.Vector(dx, 0)))
    c.shapes(ly.layer(*BOUNDARY[0])).insert(kdb.Box(outline.left, outline.bottom,
                                                      outline.right + dx, outline.top))
    c.write(out_gds)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python -m pilar.signoff.copycheck LIB.gds CELL OUT.json")
    try:
        res = check(argv[0], argv[1])
    except (FileNotFoundError, LookupError, ValueError) as e:
        sys.exit(f"copycheck: {e}")
    tmp = argv[2] + ".tmp"
    with open(tmp, "w") as f:
        json.dump(res, f, indent=2)
    os.replace(tmp, argv[2])  # atomic: never a half-written report


if __name__ == "__main__":
    main(sys.argv[1:])
