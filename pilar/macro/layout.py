"""The tiled macro layout: every instance of pilar/macro/place.py placed from the library GDS
(cells, taps, fills, power columns), written to build/macro/<top>_tiled.gds, and its DRC.
No inter-cell routing is drawn yet (see reports/macro.md).

  python -m pilar.macro.layout gds LIB.gds OUT.gds
  python -m pilar.macro.layout drc GDS OUT.json
"""
import shutil
import sys
from pathlib import Path

import klayout.db as kdb

from pilar.build import write_atomic
from pilar.cells import ROW_H, TRACK
from pilar.layout.arrays import _place
from pilar.macro import netlist as N
from pilar.macro import place as P
from pilar.signoff.tools import BUILD, write_json

TILED = f"{N.TOP}_tiled"


def build(lib, out):
    ly = kdb.Layout()
    ly.read(str(lib))
    top = ly.create_cell(TILED)
    pl, (cols, rows) = P.placement()
    for name, cell, x, row, orient in pl:
        _place(top, cell, x * TRACK, row * ROW_H, mirror_x=orient in ("MX", "R180"),
               mirror_y=orient in ("MY", "R180"))
    top.shapes(ly.layer(235, 4)).insert(kdb.Box(0, 0, round(cols * TRACK / ly.dbu),
                                                round(rows * ROW_H / ly.dbu)))
    write_atomic(ly, out, top)
    return cols * TRACK, rows * ROW_H


def rails(pl):
    """Check that every row's bottom rail is the net the row template expects: VGND at the
    bottom of an R0 row, VPWR at the bottom of an MX row; a double-height cell spans two rows."""
    from pilar import cells as C
    bottom = {}
    bad = []
    for name, cell, x, row, orient in pl:
        h = C.get(cell).rows
        for i in range(h):
            net = "VGND" if ((orient in ("R0", "MY")) ^ (i % 2 == 1)) else "VPWR"
            want = "VGND" if (row + i) % 2 == 0 else "VPWR"
            if net != want:
                bad.append((name, row + i, net))
    return bad


def drc(gds, out):
    from pilar.signoff.drc import check
    work = BUILD / "macro" / "drc"
    work.mkdir(parents=True, exist_ok=True)
    local = work / Path(gds).name           # the kit's deck writes its report beside the input
    if Path(gds).resolve() != local.resolve():
        shutil.copyfile(gds, local)
    res = check(local, TILED, work)
    pl, _ = P.placement()
    res["rail_faults"] = rails(pl)
    res["pass"] = res["pass"] and not res["rail_faults"]
    write_json(out, res)


if __name__ == "__main__":
    if sys.argv[1:2] == ["gds"] and len(sys.argv) == 4:
        print(build(*sys.argv[2:]))
    elif sys.argv[1:2] == ["drc"] and len(sys.argv) == 4:
        drc(*sys.argv[2:])
    else:
        sys.exit(__doc__)
