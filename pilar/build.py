"""Write the library GDS and the DRC test placements.

  python -m pilar.build gds OUT.gds                 every cell, each a top cell
  python -m pilar.build placements LIB.gds CELL DIR  DIR/tapped.gds and DIR/array.gds

Files are written to a temporary name and renamed, so a failed run never leaves a partial
view in place of a good one.
"""
import json
import os
import sys
import time
from pathlib import Path

import klayout.db as kdb

from pilar import cells as C
from pilar.layout import arrays


def build_library(times=None):
    """Every cell drawn into one layout; `times` (a dict) gets each cell's build CPU seconds."""
    from pilar.layout.canvas import DBU, Canvas     # loads the PDKMaster technology

    ly = kdb.Layout()
    ly.dbu = DBU
    for cell in C.CELLS:
        t0 = time.process_time()
        canvas = Canvas(ly, cell.name, cell.width, cell.rows)
        cell.draw(canvas)
        missing = set(cell.pins) - set(canvas.pins)
        if missing:
            raise RuntimeError(f"{cell.name}: layout has no pin for {sorted(missing)}")
        if times is not None:
            times[cell.name] = round(time.process_time() - t0, 1)
    return ly


def write_atomic(ly, path, top=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    opts = kdb.SaveLayoutOptions()
    if top is not None:
        opts.select_cell(top.cell_index())
    ly.write(str(tmp), opts)
    os.replace(tmp, path)


def placements(lib, cell_name, outdir):
    cell = C.get(cell_name)
    ly = kdb.Layout()
    ly.read(str(lib))
    if not ly.has_cell(cell.name):
        raise SystemExit(f"{lib} has no cell {cell.name}: rebuild the library (make gds)")
    for kind in ("tapped", "array"):
        top = getattr(arrays, kind)(ly, cell)
        write_atomic(ly, Path(outdir) / f"{kind}.gds", top)


def main(argv):
    if argv[:1] == ["gds"] and len(argv) == 2:
        times = {}
        write_atomic(build_library(times), argv[1])
        # each cell's build CPU time beside the library (tests/test_ci.py: the slowest cell)
        out = Path(argv[1]).with_suffix(".times.json")
        out.with_name(out.name + ".tmp").write_text(json.dumps(times, indent=1) + "\n")
        os.replace(out.with_name(out.name + ".tmp"), out)
    elif argv[:1] == ["placements"] and len(argv) == 4:
        placements(*argv[1:])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
