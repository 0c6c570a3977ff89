"""Damaged copies of a cell, for proving that a check can fail. The copy is written under
build/, never over the library: a case is a small JSON under tests/cases/:

  {"check": "drc", "cell": "pilar__inv_1", "add": {"layer": "li1", "box": [x0, y0, x1, y1]}}
  {"check": "lvs", "cell": "...", "remove": {"layers": ["li1", "li1.pin"], "box": [...]}}

  {"check": "lvs", "cell": "...", "swap_labels": [["A0", "B0"], ...]}

"swap_labels" exchanges the names of pin labels (every label layer), so the pins are connected
the other way round;
"add" draws a rectangle; "remove" deletes every shape of the layers that overlaps the box
(um, cell coordinates). Magic reads pin-purpose shapes as conductors, so a cut through a pin
names both the drawing and the pin layer. Other keys of a case are read by the test that uses it.
"""
import json
from pathlib import Path

import klayout.db as kdb

from pilar.layers import LAYERS


def load(path):
    return json.loads(Path(path).read_text())


def apply(ly, case):
    """Damage case["cell"] of the layout `ly` in place; returns how many shapes changed."""
    cell = ly.cell(case["cell"])
    if cell is None:
        raise LookupError(f"the layout has no cell {case['cell']}")
    changed = 0
    if "add" in case:
        layer = ly.layer(*LAYERS[case["add"]["layer"]])
        cell.shapes(layer).insert(kdb.DBox(*case["add"]["box"]))
        changed += 1
    if "remove" in case:
        box = kdb.DBox(*case["remove"]["box"]).to_itype(ly.dbu)
        for name in case["remove"]["layers"]:
            shapes = cell.shapes(ly.layer(*LAYERS[name]))
            doomed = list(shapes.each_overlapping(box))
            for s in doomed:
                shapes.erase(s)
            changed += len(doomed)
    if "swap_labels" in case:
        pairs = {}
        for a, b in case["swap_labels"]:
            pairs[a], pairs[b] = b, a
        for name in (n for n in LAYERS if n.endswith(".label")):
            shapes = cell.shapes(ly.layer(*LAYERS[name]))
            for s in list(shapes.each()):
                if s.is_text() and s.text_string in pairs:
                    s.text_string = pairs[s.text_string]
                    changed += 1
    return changed


def damage(lib, case, out):
    """Write `out`: the library with case["cell"] damaged as the case says."""
    ly = kdb.Layout()
    ly.read(str(lib))
    if ly.cell(case["cell"]) is None:
        raise LookupError(f"{lib} has no cell {case['cell']}")
    if not apply(ly, case):
        raise ValueError(f"case {case} changed nothing in {case['cell']}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
