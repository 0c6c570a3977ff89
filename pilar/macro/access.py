"""Pin access of the cells the macro routes to: for each (cell, pin) a via stack from a shape of
the pin's net up to a met4 pad, placed where every new shape keeps its spacing to the cell's own
shapes of other nets (and to the other stacks), drawn into a wrapper cell pilar_acc__<cell>
(the cell at the origin plus the stacks). The router (OpenROAD) sees the met4 pads as the
wrapper's pins, met1-met2 as obstruction over the whole cell and the cell's met3 (and the
stacks' met3 pads) as obstruction, and routes on met3 (where free), met4 and met5.

The gate-matrix cells (latches, XORs, cmp4) already route inside on met1-met3, and their pins
carry met2 landing pads of their own: the stack starts on the highest layer of the pin's net
where it fits (met3, met2, met1, li1, in that order of preference).

Rule values (sky130, um): cut sizes mcon 0.17, via 0.15, via2 0.20, via3 0.20; enclosure of the
cut by the layer below: li1 0, met1 0.055 / 0.085, met2 0.04 / 0.085, met3 0.06 / 0.09 (the
second value on two opposite sides); pads: met1 and met2 0.37 (enclose mcon, via, via2 by at
least 0.085 each side), met3 and met4 0.50 (area 0.25 >= 0.24); spacing met1/met2 0.14,
met3/met4 0.30; cut spacing mcon 0.19, via 0.17, via2 0.20, via3 0.20.
"""
import klayout.db as kdb

from pilar import cells as C
from pilar.layers import LAYERS

L = dict(LAYERS, **{"met3": (70, 20), "via2": (69, 44), "via3": (70, 44), "met4": (71, 20),
                    "met3.label": (70, 5), "met4.pin": (71, 16), "met4.label": (71, 5)})
DBU = 0.001
METALS = ("li1", "met1", "met2", "met3", "met4")
CUT = {"li1": ("mcon", 0.17, 0.19), "met1": ("via", 0.15, 0.17), "met2": ("via2", 0.20, 0.20),
       "met3": ("via3", 0.20, 0.20)}              # cut above a layer: name, size, spacing
ENC = {"li1": (0.0, 0.0), "met1": (0.055, 0.085), "met2": (0.04, 0.085), "met3": (0.06, 0.09)}
PAD = {"met1": 0.37, "met2": 0.37, "met3": 0.50, "met4": 0.50}
SPACE = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
STEP = 0.02                # candidate spacing (um), on a grid through the pin label
RADIUS = 2.0               # candidates within this distance of the label (um)


def u(v):
    return int(round(v / DBU))


def box(cx, cy, half):
    return kdb.Box(u(cx - half), u(cy - half), u(cx + half), u(cy + half))


def connectivity(ly, cell):
    """LayoutToNetlist of one cell over li1 .. met4 (names from the labels)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {}
    for n in METALS + ("mcon", "via", "via2", "via3"):
        lay[n] = l2n.make_layer(ly.layer(*L[n]), n)
    for lab, n in (("li1.label", "li1"), ("met1.label", "met1")):
        t = l2n.make_text_layer(ly.layer(*L[lab]), lab)
        l2n.connect(lay[n], t)
    for n in METALS:
        l2n.connect(lay[n])
    for lo, cut, hi in (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
                        ("met3", "via3", "met4")):
        l2n.connect(lay[lo], lay[cut])
        l2n.connect(lay[cut], lay[hi])
    l2n.extract_netlist()
    return l2n, lay


def labels(ly, cell):
    out = {}
    for lname in ("li1", "met1"):
        for s in cell.shapes(ly.layer(*L[f"{lname}.label"])).each():
            if s.is_text():
                out[s.text.string] = (lname, s.text.x * DBU, s.text.y * DBU)
    return out


def pad_options(n):
    """Pad rectangles on layer n as (dx0, dy0, dx1, dy1) around the stack centre (um)."""
    if n in ("met1", "met2"):
        a, b = {"met1": (0.26, 0.32), "met2": (0.28, 0.37)}[n]
        return [(-a / 2, -b / 2, a / 2, b / 2), (-b / 2, -a / 2, b / 2, a / 2)]
    w, l, s = 0.33, 0.73, 0.20            # 0.33 x 0.73 = 0.241 um2; cut centred or at one end
    out = []
    for off in (0.0, s, -s):
        out.append((-w / 2, -l / 2 + off, w / 2, l / 2 + off))
        out.append((-l / 2 + off, -w / 2, l / 2 + off, w / 2))
    return out


def rect(x, y, o):
    return kdb.Box(u(x + o[0]), u(y + o[1]), u(x + o[2]), u(y + o[3]))


def access(ly, cell_name, pins):
    """{pin: (start layer, x, y, {layer: pad option})}: the stack centre (um, cell coordinates),
    the layer of the pin's net it starts on and the pad chosen per layer, for the given pins
    (inputs first); raises if a pin has no spot."""
    cell = ly.cell(cell_name)
    bnd = cell.bbox_per_layer(ly.layer(*L["prBoundary"]))
    l2n, lay = connectivity(ly, cell)
    allm = {n: kdb.Region(cell.begin_shapes_rec(ly.layer(*L[n]))).merged() for n in METALS}
    cuts = {c: kdb.Region(cell.begin_shapes_rec(ly.layer(*L[c]))).merged()
            for c, _, _ in CUT.values()}
    lab = labels(ly, cell)
    c = C.get(cell_name)
    taken = {n: kdb.Region() for n in METALS}
    taken_cut = {c_: kdb.Region() for c_, _, _ in CUT.values()}
    inner = {n: kdb.Region(bnd).sized(-u(SPACE[n] / 2)) for n in METALS}
    out = {}
    for p in [p for p in c.inputs + c.outputs if p in pins]:
        lname, lx, ly_ = lab[p]
        net = l2n.probe_net(lay[lname], kdb.DPoint(lx, ly_))
        if net is None:
            raise RuntimeError(f"{cell_name}: pin {p} label on no {lname} shape")
        own = {n: l2n.shapes_of_net(net, lay[n], True).merged() for n in METALS}
        found = None
        for start in ("met3", "met2", "met1", "li1"):
            shape = own[start]
            if shape.is_empty():
                continue
            near = shape.sized(u(0.4))
            cands = []
            k = int(RADIUS / STEP)
            for i in range(-k, k + 1):
                for j in range(-k, k + 1):
                    x, y = round(lx + i * STEP, 3), round(ly_ + j * STEP, 3)
                    if near.interacting(kdb.Region(box(x, y, 0.001))).is_empty():
                        continue
                    cands.append((i * i + j * j, x, y))
            cands.sort()
            for _, x, y in cands:
                pads = fits(x, y, start, own, allm, cuts, taken, taken_cut, inner)
                if pads is not None:
                    found = (start, x, y, pads)
                    break
            if found:
                break
        if not found:
            raise RuntimeError(f"{cell_name}: no legal via stack on pin {p}")
        start, x, y, pads = found
        out[p] = found
        for n, o in pads.items():
            taken[n] += kdb.Region(rect(x, y, o))
        for cname, csize in cuts_of(start):
            taken_cut[cname] += kdb.Region(box(x, y, csize / 2))
    return out


def cuts_of(start):
    return [CUT[n][:2] for n in METALS[METALS.index(start):] if n in CUT]


def legal(n, pad, own, other):
    """A pad on layer n: within the cell less half a spacing (inner), a spacing from other
    nets and from the stacks already drawn (other), and no new spacing or notch fault when
    merged with its own net's shapes there."""
    if not (pad.sized(u(SPACE[n])) & other).is_empty():
        return False
    near = own & pad.sized(u(2 * SPACE[n] + 0.5))
    if near.is_empty():
        return True
    before = near.space_check(u(SPACE[n])).count()
    after = (near + pad).merged().space_check(u(SPACE[n])).count()
    return after <= before


def fits(x, y, start, own, allm, cuts, taken, taken_cut, inner):
    """The pad per layer from `start` up (first legal option each), or None. On li1 the
    contact must lie inside the pin's own li1 (no li1 pad); on a metal the start pad must
    overlap the net's own shape by a full wire width."""
    for cname, csize in cuts_of(start):
        sp = [s for cc, _, s in CUT.values() if cc == cname][0]
        if not (kdb.Region(box(x, y, csize / 2)).sized(u(sp)) & (cuts[cname] + taken_cut[cname])).is_empty():
            return None
    if start == "li1":
        if not (kdb.Region(box(x, y, CUT["li1"][1] / 2)) - own["li1"]).is_empty():
            return None
    pads = {}
    for n in METALS[METALS.index(start) + (1 if start == "li1" else 0):]:
        other = allm[n] - own[n] + taken[n]
        for o in pad_options(n):
            pad = kdb.Region(rect(x, y, o))
            if not (pad - inner[n]).is_empty():
                continue
            if n == start and (pad & own[n]).sized(-u(0.07)).is_empty():
                continue
            if legal(n, pad, own[n], other):
                pads[n] = o
                break
        else:
            return None
    return pads


def wrapper(ly, cell_name, spots):
    """Create pilar_acc__<cell>: the cell plus, per pin, its stack up to a met4 pad."""
    cell = ly.cell(cell_name)
    w = ly.create_cell(f"pilar_acc__{cell_name}")
    w.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    for p, (start, x, y, pads) in spots.items():
        for n, o in pads.items():
            w.shapes(ly.layer(*L[n])).insert(rect(x, y, o))
        for cname, csize in cuts_of(start):
            w.shapes(ly.layer(*L[cname])).insert(box(x, y, csize / 2))
    return w


def survey(lib, out):
    """Which pins of the cells the macro uses get a stack (each pin alone, RADIUS around its
    label): build/macro/access.json, quoted in reports/macro.md."""
    import json
    import time
    from pilar.macro import netlist as N
    ly = kdb.Layout()
    ly.read(str(lib))
    res = {}
    for cell in sorted({c for _, c, _ in N.instances()}):
        c = C.get(cell)
        for p in c.inputs + c.outputs:
            t0 = time.time()
            try:
                start, x, y, _ = access(ly, cell, [p])[p]
                res[f"{cell}.{p}"] = {"found": True, "start": start, "at": [x, y]}
            except RuntimeError:
                res[f"{cell}.{p}"] = {"found": False}
            res[f"{cell}.{p}"]["seconds"] = round(time.time() - t0, 1)
    with open(out, "w") as f:
        json.dump({"radius_um": RADIUS, "pins": res}, f, indent=1)


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["survey"] and len(sys.argv) == 4:
        survey(*sys.argv[2:])
    else:
        sys.exit("python -m pilar.macro.access survey LIB.gds OUT.json")
