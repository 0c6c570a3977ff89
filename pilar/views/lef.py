"""lib/pilar.lef, generated from the library GDS (nothing typed per cell), and its check.

A pin is found by its pin label (a label on a pin-purpose shape): the connected shape on the
label's layer, with its net's met1; where the net goes on to met2 or met3 inside the cell, the
pin is the net's metal on the highest of those instead (see cell_pins). Power pins are the met1
rails, VPB the nwell, VNB the pwell pin box. Everything else on li1, met1, met2 and met3 is an
obstruction. Units: the
kit's technology LEF (read from $PDK_ROOT at run time; this file has its own basename).

  python -m pilar.views.lef write LIB.gds OUT.lef
  python -m pilar.views.lef check LIB.gds LEF OUT.json
"""
import re
import sys
from pathlib import Path

import klayout.db as kdb

from pilar import cells as C
from pilar.layers import LAYERS
from pilar.views import write_atomic

SITES = {1: "pilar_row", 2: "pilar_dbl"}
ROUTING = ("li1", "met1", "met2", "met3")
CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "decap": "CORE SPACER"}
USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
# the layer a body pin is drawn on, and the layer the LEF names it by (kit tech LEF names)
BODY = {"VPB": "nwell", "VNB": "pwell"}


def _layer(ly, name):
    return ly.layer(*LAYERS[name])


def region(ly, cell, name):
    if name not in LAYERS:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(_layer(ly, name))).merged()


def pin_labels(ly, cell):
    """[(name, layer, point)] of every label on a pin-purpose shape of the same layer."""
    out = []
    for lname in ("li1", "met1", "met2", "nwell", "pwell"):
        pins = region(ly, cell, f"{lname}.pin")
        it = cell.begin_shapes_rec(_layer(ly, f"{lname}.label"))
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text.trans.disp.to_p()
                if pins.interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1))).count():
                    out.append((s.text.string, lname, p))
            it.next()
    return sorted(out, key=lambda t: (t[0], t[1], t[2].y, t[2].x))


def rects(reg):
    """Sorted rectangles (dbu) covering a Manhattan region."""
    out = []
    for poly in reg.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            if kdb.Polygon(b).area() != t.area():
                raise ValueError(f"non-Manhattan shape at {b}: the LEF writer takes rectangles only")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def cell_pins(ly, cell, c):
    """pin -> {lef layer: Region} for one cell; raises on a declared pin with no label.
    A signal pin whose net goes on inside the cell to met2 or met3 is all of that net's metal on
    the highest of them (the lower metal of the net is an obstruction): the router then reaches
    it from above instead of threading the cell's dense met1/met2 to a pad deep inside (with the
    labelled met1 pad as the pin, OpenROAD's router left over 100 violations at the latches'
    D and Q). Otherwise the pin is the labelled shape and its net's met1."""
    pins = {}
    l2n, lay = netlist(ly, cell)
    for name, lname, p in pin_labels(ly, cell):
        if lname in BODY.values():
            shape = region(ly, cell, "nwell" if lname == "nwell" else "pwell.pin")
        else:
            shape = region(ly, cell, lname)
        piece = shape.interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1)))
        if piece.is_empty():
            raise ValueError(f"{c.name}: pin label {name} on {lname} touches no {lname} shape")
        pins.setdefault(name, {}).setdefault(lname, kdb.Region())
        pins[name][lname] = (pins[name][lname] + piece).merged()
        if name in USE or lname not in lay:
            continue
        net = l2n.probe_net(lay[lname], p)
        if net is None:
            continue
        own = {}
        for rname in ROUTING[ROUTING.index(lname):]:
            shapes = l2n.shapes_of_net(net, lay[rname], True)
            if rname != "li1" and not shapes.is_empty():
                own[rname] = shapes.merged()
        top = max(own, key=ROUTING.index, default=lname)
        if top in UPPER:
            pins[name] = {top: own[top]}
        else:
            for rname, shapes in own.items():
                pins[name].setdefault(rname, kdb.Region())
                pins[name][rname] = (pins[name][rname] + shapes).merged()
    missing = [p for p in c.pins if p not in pins]
    extra = [p for p in pins if p not in c.pins]
    if missing or extra:
        raise ValueError(f"{c.name}: GDS pin labels {sorted(pins)} do not match the cell list "
                         f"{list(c.pins)} (missing {missing}, not declared {extra})")
    return pins


UPPER = ("met2", "met3")


def fmt(v, dbu):
    return f"{v * dbu:.3f}"


def macro(ly, c):
    if not ly.has_cell(c.name):
        raise ValueError(f"the library GDS has no cell {c.name}: rebuild it (make gds)")
    cell = ly.cell(ly.cell_by_name(c.name))
    dbu = ly.dbu
    bnd = region(ly, cell, "prBoundary").bbox()
    if bnd.empty() or (bnd.left, bnd.bottom) != (0, 0):
        raise ValueError(f"{c.name}: prBoundary missing or not at the origin ({bnd})")
    pins = cell_pins(ly, cell, c)
    L = [f"MACRO {c.name}", f"  CLASS {CLASS.get(c.kind, 'CORE')} ;", f"  FOREIGN {c.name} ;",
         "  ORIGIN 0.000 0.000 ;", f"  SIZE {fmt(bnd.width(), dbu)} BY {fmt(bnd.height(), dbu)} ;",
         "  SYMMETRY X Y ;", f"  SITE {SITES[c.rows]} ;"]
    for name in c.pins:
        direction = "INPUT" if name in c.inputs else "OUTPUT" if name in c.outputs else "INOUT"
        L += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {USE.get(name, 'SIGNAL')} ;",
              "    PORT"]
        for lname, reg in sorted(pins[name].items()):
            L.append(f"      LAYER {lname} ;")
            L += [f"        RECT {' '.join(fmt(v, dbu) for v in r)} ;" for r in rects(reg)]
        L += ["    END", f"  END {name}"]
    obs = []
    for lname in ROUTING:
        rest = region(ly, cell, lname)
        for p in pins.values():
            if lname in p:
                rest -= p[lname]
        if not rest.is_empty():
            obs.append(f"    LAYER {lname} ;")
            obs += [f"      RECT {' '.join(fmt(v, dbu) for v in r)} ;" for r in rects(rest)]
    if obs:
        L += ["  OBS", *obs, "  END"]
    L.append(f"END {c.name}")
    return L


def lef_text(lib):
    ly = kdb.Layout()
    ly.read(str(lib))
    L = ["# PILAR cell LEF, generated from the layout by pilar/views/lef.py: do not edit.",
         "# Use with the kit's technology LEF (sky130_fd_sc_hd__nom.tlef) from $PDK_ROOT.",
         "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for rows, site in SITES.items():
        L += [f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;",
              f"  SIZE {C.TRACK:.3f} BY {rows * C.ROW_H:.3f} ;", f"END {site}", ""]
    for c in C.CELLS:
        L += macro(ly, c) + [""]
    L.append("END LIBRARY")
    return "\n".join(L) + "\n"


# ---- reading back and checking ---------------------------------------------------------------
def parse(path):
    """{macro: {"size": (w, h), "site": s, "pins": {pin: [(layer, (x0, y0, x1, y1))]}, "obs": [...]}}"""
    out, cur, pin, layer, section = {}, None, None, None, None
    for raw in Path(path).read_text().splitlines():
        t = raw.split("#")[0].replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = out.setdefault(t[1], {"size": None, "site": None, "pins": {}, "obs": []})
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "SITE":
            cur["site"] = t[1]
        elif t[0] == "PIN":
            pin, section = t[1], "pin"
            cur["pins"][pin] = []
        elif t[0] == "OBS":
            section = "obs"
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = (layer, tuple(float(v) for v in t[1:5]))
            (cur["pins"][pin] if section == "pin" else cur["obs"]).append(r)
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            section = None
    return out


STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4"))


def netlist(ly, cell, top="met3"):
    """Connectivity li1-mcon-met1-via-met2-via2-met3 (on to via3-met4 with top="met4") with
    the labels as net names."""
    stack = STACK[:[b for _, _, b in STACK].index(top) + 1]
    metals = ["li1"] + [b for _, _, b in stack]
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {}
    for n in metals + [v for _, v, _ in stack]:
        lay[n] = l2n.make_layer(_layer(ly, n), n)
    labelled = [n for n in metals if n != "met3" or top != "met3"]
    for n in labelled:
        lay[n + ".label"] = l2n.make_text_layer(_layer(ly, n + ".label"), n + ".label")
    for a, v, b in stack:
        l2n.connect(lay[a]); l2n.connect(lay[a], lay[v]); l2n.connect(lay[v], lay[b])
    l2n.connect(lay[top])
    for n in labelled:
        l2n.connect(lay[n], lay[n + ".label"])
    l2n.extract_netlist()
    return l2n, lay


def metal_pin_errors(ly, cell, l2n, lay, pin, lname, r):
    """[] if the LEF pin rectangle r (um) on metal lname lies on GDS metal of that layer whose net
    (l2n, named by the labels) is `pin`, else what is wrong."""
    box = kdb.Box(*(round(v / ly.dbu) for v in r))
    if lname not in lay:
        return [f"{pin} on unknown layer {lname}"]
    if not (kdb.Region(box) - region(ly, cell, lname)).is_empty():
        return [f"{pin} {lname} {r} is not covered by GDS {lname}"]
    net = l2n.probe_net(lay[lname], kdb.DPoint((r[0] + r[2]) / 2, (r[1] + r[3]) / 2))
    names = {n for n in (net.name,) if n} if net else set()
    if net is not None and not names:
        names = {t for t in net.expanded_name().split(",")}
    return [] if pin in names else [f"{pin} {lname} {r} lies on net {sorted(names) or 'unnamed'}"]


def check(lib, lef):
    ly = kdb.Layout()
    ly.read(str(lib))
    views = parse(lef)
    dbu = ly.dbu
    res = {}
    for c in C.CELLS:
        errs = []
        m = views.get(c.name)
        if m is None:
            res[c.name] = {"pass": False, "errors": [f"no MACRO {c.name} in {lef}"]}
            continue
        cell = ly.cell(ly.cell_by_name(c.name))
        bnd = region(ly, cell, "prBoundary").bbox()
        size = (round(bnd.width() * dbu, 3), round(bnd.height() * dbu, 3))
        if m["size"] != size:
            errs.append(f"SIZE {m['size']} is not the prBoundary {size}")
        if m["site"] != SITES[c.rows]:
            errs.append(f"SITE {m['site']}, a {c.rows}-row cell uses {SITES[c.rows]}")
        l2n, lay = netlist(ly, cell)
        nwell, pwell = region(ly, cell, "nwell"), region(ly, cell, "pwell.pin")
        for pin, shapes in sorted(m["pins"].items()):
            for lname, r in shapes:
                box = kdb.Box(*(round(v / dbu) for v in r))
                if lname in ("nwell", "pwell"):
                    host = nwell if lname == "nwell" else pwell
                    if not (kdb.Region(box) - host).is_empty():
                        errs.append(f"{pin} {lname} {r} is not on the GDS {lname}")
                    if BODY.get(pin) != lname:
                        errs.append(f"{pin} on {lname}: only {', '.join(BODY)} are body pins")
                    continue
                errs += metal_pin_errors(ly, cell, l2n, lay, pin, lname, r)
        labels = {n for n, _, _ in pin_labels(ly, cell)}
        missing = sorted(labels - set(m["pins"]))
        if missing:
            errs.append(f"GDS pin label(s) {missing} have no LEF pin")
        res[c.name] = {"pass": not errs, "errors": errs, "size": size,
                       "pins": len(m["pins"]), "obs_rects": len(m["obs"])}
    return res


# ---- a block macro (the register macro): CLASS BLOCK, pins on its top level ------------------
BLOCK_ROUTING = ("li1", "met1", "met2", "met3", "met4")
BLOCK_PIN_LAYERS = ("met3", "met4")
OBS_CLOSE = 0.46        # um: half the kit's met4 pitch (0.92)


def block_pins(ly, cell):
    """pin -> {layer: Region} of the top cell's own pin shapes (met3/met4 pin purpose) that
    carry a label of the same layer."""
    pins = {}
    for lname in BLOCK_PIN_LAYERS:
        shapes = kdb.Region(cell.shapes(_layer(ly, f"{lname}.pin"))).merged()
        for s in cell.shapes(_layer(ly, f"{lname}.label")).each():
            if not s.is_text():
                continue
            p = s.text.trans.disp.to_p()
            piece = shapes.interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1)))
            if piece.is_empty():
                raise ValueError(f"{cell.name}: label {s.text.string} on {lname} touches no {lname} pin shape")
            pins.setdefault(s.text.string, {}).setdefault(lname, kdb.Region())
            pins[s.text.string][lname] = (pins[s.text.string][lname] + piece).merged()
    return pins


def block_lef(gds, top, inputs, outputs, power=("VPWR", "VGND")):
    """LEF text of a block macro: CLASS BLOCK, SIZE of its prBoundary, every pin its top-level
    pin shapes, OBS: the whole outline on each routing layer the layout uses that carries no
    pin (cells and wires everywhere on li1-met3), and on a pin layer (met4) the drawn metal,
    gaps under a track closed, less the pins: a router outside reaches the pins on met4 and
    crosses on met5."""
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"{gds} has no cell {top}")
    cell = ly.cell(ly.cell_by_name(top))
    dbu = ly.dbu
    bnd = region(ly, cell, "prBoundary").bbox()
    if bnd.empty() or (bnd.left, bnd.bottom) != (0, 0):
        raise ValueError(f"{top}: prBoundary missing or not at the origin ({bnd})")
    pins = block_pins(ly, cell)
    declared = list(inputs) + list(outputs) + list(power)
    missing, extra = [p for p in declared if p not in pins], [p for p in pins if p not in declared]
    if missing or extra:
        raise ValueError(f"{top}: GDS pins do not match the declared ports (missing {missing}, "
                         f"not declared {extra})")
    L = ["# PILAR block LEF, generated from the layout by pilar/views/lef.py: do not edit.",
         "# Use with the kit's technology LEF (sky130_fd_sc_hd__nom.tlef) and lib/pilar.lef.",
         "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {top}", "  CLASS BLOCK ;", f"  FOREIGN {top} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {fmt(bnd.width(), dbu)} BY {fmt(bnd.height(), dbu)} ;", "  SYMMETRY X Y ;"]
    for name in declared:
        direction = "INPUT" if name in inputs else "OUTPUT" if name in outputs else "INOUT"
        L += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {USE.get(name, 'SIGNAL')} ;",
              "    PORT"]
        for lname, reg in sorted(pins[name].items()):
            L.append(f"      LAYER {lname} ;")
            L += [f"        RECT {' '.join(fmt(v, dbu) for v in r)} ;" for r in rects(reg)]
        L += ["    END", f"  END {name}"]
    L.append("  OBS")
    pin_layers = {lname for p in pins.values() for lname in p}
    for lname in BLOCK_ROUTING:
        drawn = region(ly, cell, lname)
        if drawn.is_empty():
            continue
        if lname in pin_layers:
            # gaps narrower than one track between drawn shapes closed (no outside wire fits
            # there), then the pins taken out again
            close = round(OBS_CLOSE / dbu)
            drawn = drawn.sized(close).sized(-close).merged()
            for p in pins.values():
                drawn -= p.get(lname, kdb.Region())
            boxes = rects(drawn & kdb.Region(bnd))
        else:
            boxes = [(bnd.left, bnd.bottom, bnd.right, bnd.top)]
        if boxes:
            L.append(f"    LAYER {lname} ;")
            L += [f"      RECT {' '.join(fmt(v, dbu) for v in r)} ;" for r in boxes]
    L += ["  END", f"END {top}", "", "END LIBRARY"]
    return "\n".join(L) + "\n"


def check_block(gds, top, lef):
    """The block LEF against its GDS: CLASS BLOCK, SIZE is the prBoundary, every pin rectangle
    on GDS metal of its layer whose net (li1 to met4 by their contacts, named by the labels) is
    that pin, every top-level GDS pin label a LEF pin. {"pass", "errors", ...}"""
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        return {"pass": False, "errors": [f"{gds} has no cell {top}"]}
    cell = ly.cell(ly.cell_by_name(top))
    dbu = ly.dbu
    m = parse(lef).get(top)
    if m is None:
        return {"pass": False, "errors": [f"no MACRO {top} in {lef}"]}
    errs = []
    if not re.search(rf"MACRO {top}\s*\n\s*CLASS BLOCK ;", Path(lef).read_text()):
        errs.append(f"MACRO {top} is not CLASS BLOCK")
    bnd = region(ly, cell, "prBoundary").bbox()
    size = (round(bnd.width() * dbu, 3), round(bnd.height() * dbu, 3))
    if m["size"] != size:
        errs.append(f"SIZE {m['size']} is not the prBoundary {size}")
    l2n, lay = netlist(ly, cell, top="met4")
    for pin, shapes in sorted(m["pins"].items()):
        if not shapes:
            errs.append(f"{pin} has no shape")
        for lname, r in shapes:
            errs += metal_pin_errors(ly, cell, l2n, lay, pin, lname, r)
    labels = set(block_pins(ly, cell))
    missing = sorted(labels - set(m["pins"]))
    if missing:
        errs.append(f"GDS pin label(s) {missing} have no LEF pin")
    return {"pass": not errs, "errors": errs, "size": size, "pins": len(m["pins"]),
            "obs_rects": len(m["obs"])}


def main(argv):
    if argv[:1] == ["write"] and len(argv) == 3:
        write_atomic(argv[2], lef_text(argv[1]))
    elif argv[:1] == ["check"] and len(argv) == 4:
        from pilar.signoff.tools import write_json
        res = check(argv[1], argv[2])
        write_json(argv[3], {"pass": all(r["pass"] for r in res.values()), "cells": res})
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
