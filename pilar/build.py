"""Write the library GDS and the DRC test placements.

  python -m pilar.build cell CELL OUT.gds           one cell (its own process: `make gds` runs
                                                    one per cell in parallel), its build cost
                                                    in OUT.time.json (see draw())
  python -m pilar.build cells DIR CELL...          several cells in one process, each as
                                                    `cell` writes it: DIR/CELL.gds
  python -m pilar.build join OUT.gds CELL.gds...    the cells into the library, each a top
                                                    cell; their costs in OUT.times.json
  python -m pilar.build gds OUT.gds                 every cell in one process, each a top cell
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
    """Every cell drawn into one layout; `times` (a dict) gets each cell's cost (see draw())."""
    from pilar.layout.canvas import DBU
    ly = kdb.Layout()
    ly.dbu = DBU
    for cell in C.CELLS:
        cost = draw(ly, cell)
        if times is not None:
            times[cell.name] = cost
    return ly


def draw(ly, cell):
    """Draw one declared cell into the layout `ly` (a top cell of its name); returns its cost:
    {"cpu": build CPU seconds, "rounds": the cell router's negotiation rounds, every seed}."""
    from pilar.layout.canvas import Canvas     # loads the PDKMaster technology
    t0 = time.process_time()
    canvas = Canvas(ly, cell.name, cell.width, cell.rows)
    cell.draw(canvas)
    missing = set(cell.pins) - set(canvas.pins)
    if missing:
        raise RuntimeError(f"{cell.name}: layout has no pin for {sorted(missing)}")
    return {"cpu": round(time.process_time() - t0, 1), "rounds": canvas.route_rounds}


def build_cell(name, out):
    """One cell in a GDS of its own, and its cost beside it (OUT.time.json)."""
    from pilar.layout.canvas import DBU
    cell = C.get(name)
    ly = kdb.Layout()
    ly.dbu = DBU
    cost = draw(ly, cell)
    write_atomic(ly, out)
    write_text(Path(out).with_suffix(".time.json"), json.dumps({name: cost}) + "\n")


def join(out, parts):
    """The library from one GDS per cell: every declared cell once, nothing else."""
    ly = kdb.Layout()
    times = {}
    for p in parts:
        ly.read(str(p))
        t = Path(p).with_suffix(".time.json")
        if t.exists():
            times.update(json.loads(t.read_text()))
    names = sorted(c.name for c in ly.each_cell())
    want = sorted(c.name for c in C.CELLS)
    if names != want:
        raise SystemExit(f"join: the cell GDS files hold {names}, the cell list {want}")
    write_atomic(ly, out)
    write_text(Path(out).with_suffix(".times.json"), json.dumps(times, indent=1) + "\n")


def write_text(path, text):
    tmp = Path(path).with_name(Path(path).name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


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
        # each cell's build cost beside the library (tests/test_ci.py: the slowest cell, rounds)
        write_text(Path(argv[1]).with_suffix(".times.json"), json.dumps(times, indent=1) + "\n")
    elif argv[:1] == ["cell"] and len(argv) == 3:
        build_cell(*argv[1:])
    elif argv[:1] == ["cells"] and len(argv) >= 3:
        for name in argv[2:]:
            build_cell(name, Path(argv[1]) / f"{name}.gds")
    elif argv[:1] == ["join"] and len(argv) >= 3:
        join(argv[1], argv[2:])
    elif argv[:1] == ["placements"] and len(argv) == 4:
        placements(*argv[1:])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
