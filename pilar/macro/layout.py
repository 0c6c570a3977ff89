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
    power(top, cols * TRACK, rows)
    write_atomic(ly, out, top)
    return cols * TRACK, rows * ROW_H


# Power: in each power column (pilar__fill_8 at both ends of every row: only the met1 rails)
# a met4 strap per net, joined to every rail of its net by a via stack (via, met2 pad, via2,
# met3 pad, via3). Rail k (at y = k * ROW_H) is VGND for even k, VPWR for odd k (row pairs
# R0, then single rows R0 / MX alternating). Straps are the macro's power pins (met4 labels).
STRAP_W = 1.0
RAIL_OUT = 0.24          # the rails reach half their width past the macro edge; so do the straps
STRAPS = {"VGND": 1.0, "VPWR": 2.68}           # strap centre from the column's outer edge (um)
STACK = (("via", 0.15), ("met2", 0.37), ("via2", 0.20), ("met3", 0.50), ("via3", 0.20))
LY = {"via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
      "met4": (71, 20), "met4.pin": (71, 16), "met4.label": (71, 5)}


def power(top, width, rows):
    ly = top.layout()
    u = lambda v: round(v / ly.dbu)
    height = rows * ROW_H
    col = P.width(P.POWER_COL) * TRACK
    for side in (0, 1):
        for net, off in STRAPS.items():
            xc = off if side == 0 else width - off
            strap = kdb.Box(u(xc - STRAP_W / 2), u(-RAIL_OUT), u(xc + STRAP_W / 2), u(height + RAIL_OUT))
            assert strap.left >= 0 and strap.right <= u(width) and (side == 1 or strap.right < u(col))
            top.shapes(ly.layer(*LY["met4"])).insert(strap)
            top.shapes(ly.layer(*LY["met4.pin"])).insert(strap)
            top.shapes(ly.layer(*LY["met4.label"])).insert(kdb.Text(net, kdb.Trans(u(xc), u(height / 2))))
            for k in range(rows + 1):
                if ("VGND" if k % 2 == 0 else "VPWR") != net:
                    continue
                yc = k * ROW_H
                for lname, size in STACK:
                    h = size / 2
                    top.shapes(ly.layer(*LY[lname])).insert(
                        kdb.Box(u(xc - h), u(yc - h), u(xc + h), u(yc + h)))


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
