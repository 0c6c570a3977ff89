"""The tiled macro layout: every instance of pilar/macro/place.py placed from the library GDS
(cells, taps, fills, power columns) with the power drawn over it (met4 straps, via stacks on
every rail), written to build/macro/<top>_tiled.gds, and its DRC. This is the routed macro's
base: pilar/macro/route.py hands the same power to the router as special nets and
flows/macro/merge.py adds the routed signal wires to this GDS.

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
    pl, (cols, height) = P.placement()
    for name, cell, x, y, orient in pl:
        _place(top, cell, x * TRACK, y, mirror_x=orient in ("MX", "R180"),
               mirror_y=orient in ("MY", "R180"))
    width = cols * TRACK
    u = lambda v: round(v / ly.dbu)
    top.shapes(ly.layer(235, 4)).insert(kdb.Box(0, 0, u(width), u(height)))
    for net, layer, (x0, y0, x1, y1) in power(width, height):
        box = kdb.Box(u(x0), u(y0), u(x1), u(y1))
        top.shapes(ly.layer(*LY[layer])).insert(box)
        if layer == "met4":                 # the straps are the power pins
            top.shapes(ly.layer(*LY["met4.pin"])).insert(box)
    for net, (x, y) in power_labels(width, height):
        top.shapes(ly.layer(*LY["met4.label"])).insert(kdb.Text(net, kdb.Trans(u(x), u(y))))
    write_atomic(ly, out, top)
    return width, height


# Power: in each power column (pilar__fill_8 at both ends of every row: only the met1 rails)
# a met4 strap per net over the whole height, joined to every rail of its net by a via stack
# (via, met2 pad, via2, met3 pad, via3); rails' nets from place.rails(). Two stacks of one net
# closer than a layer's spacing (two VGND rails across a one-pitch channel) get one pad on
# that layer joining them. The straps are the macro's power pins (met4 pin and label).
# A strap takes a via4 from a chip's met5 grid (via4 0.8 + 2 x 0.19 met4 enclosure = 1.18 um:
# at 1.0 um none fitted); the two straps of a column 0.68 um apart (at 0.48 the block test's
# ring stripes beside them were dropped by pdngen).
STRAP_W = 1.2
RAIL_W = 0.48
STRAPS = {"VGND": 0.8, "VPWR": 2.68}           # strap centre from the column's outer edge (um)
STACK = (("via", 0.15), ("met2", 0.37), ("via2", 0.20), ("met3", 0.50), ("via3", 0.20))
LY = {"met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
      "via3": (70, 44), "met4": (71, 20), "met4.pin": (71, 16), "met4.label": (71, 5)}
PDK_NAME = {"met1": "m1", "via": "via", "met2": "m2", "via2": "via2", "met3": "m3", "via3": "via3",
            "met4": "m4"}


def spacing(layer):
    """Minimum space of a layer from the kit's PDKMaster technology (met2 0.14, met3 0.30)."""
    from c4m.pdk.sky130 import tech
    return tech.primitives[PDK_NAME[layer]].min_space


def straps(width, height):
    """[(net, x_centre)] of the met4 straps, both power columns."""
    col = P.width(P.POWER_COL) * TRACK
    out = []
    for side in (0, 1):
        for net, off in STRAPS.items():
            xc = off if side == 0 else width - off
            assert xc - STRAP_W / 2 >= 0 and xc + STRAP_W / 2 <= width
            assert (xc + STRAP_W / 2 < col) if side == 0 else (xc - STRAP_W / 2 > width - col)
            out.append((net, round(xc, 3)))
    return out


def power(width, height):
    """[(net, layer, (x0, y0, x1, y1))] of everything the macro draws for power over its cells:
    met4 straps, via stacks on the rails (with joined pads), and the rails themselves (met1,
    drawn by the cells; listed here for the router's special nets, not drawn again)."""
    rails = P.rails()
    lo = min(0.0, min(rails) - RAIL_W / 2)
    hi = max(height, max(rails) + RAIL_W / 2)
    out = []
    for net, xc in straps(width, height):
        out.append((net, "met4", (xc - STRAP_W / 2, lo, xc + STRAP_W / 2, hi)))
        ys = [y for y, n in rails.items() if n == net]
        for lname, size in STACK:
            h = size / 2
            for y in ys:
                out.append((net, lname, (xc - h, y - h, xc + h, y + h)))
            if lname.startswith("met"):
                for a, b in zip(ys, ys[1:]):
                    if b - a - size < spacing(lname):
                        out.append((net, lname, (xc - h, a - h, xc + h, b + h)))
    return [(n, l, tuple(round(v, 3) for v in b)) for n, l, b in out]


def rail_shapes(width):
    """[(net, (x0, y0, x1, y1))] of the met1 rails the cells draw (for the router)."""
    return [(net, (0.0, round(y - RAIL_W / 2, 3), width, round(y + RAIL_W / 2, 3)))
            for y, net in P.rails().items()]


def power_labels(width, height):
    return [(net, (xc, round(height / 2, 3))) for net, xc in straps(width, height)]


def rails(pl):
    """Check every placed cell against the rails: the net at each of its rows' bottom edges (a
    cell R0 / MY has VGND at its bottom, MX / R180 VPWR; a double-height cell alternates) must
    be the rail place.rails() has there. [(instance, y, net the cell has)] of every fault."""
    from pilar import cells as C
    want = P.rails()
    bad = []
    for name, cell, x, y, orient in pl:
        for i in range(C.get(cell).rows + 1):
            net = "VGND" if ((orient in ("R0", "MY")) ^ (i % 2 == 1)) else "VPWR"
            yy = round(y + i * ROW_H, 3)
            if want.get(yy) != net:
                bad.append((name, yy, net))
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
