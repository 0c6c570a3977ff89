"""Mutation run: damaged copies (under build/mutants/, never the sources) at places drawn by a
seeded random choice, each of which the check meant for it must catch.

  spacing  two li1 or met1 shapes of a cell brought closer than the rule (a box extends one
           towards the other, leaving a gap below the rule)     -> Magic DRC and the KLayout deck
  contact  the only licon1 or mcon joining a node's shapes removed  -> LVS
  swap     two inputs of an asymmetric cell exchanged (pin labels) -> LVS and extracted simulation
  cut      an inner node's wire cut so that one piece drives only gates (a floating gate)
                                                                  -> LVS and extracted simulation
  lef      a LEF pin rectangle moved off its shape (copy of the LEF) -> the LEF-against-GDS check
  liberty  one arc's cell_rise or cell_fall table halved (copy of a Liberty file)
                                                                  -> the re-simulated arc check
  cmp4     pilar__cmp4_1's A and B exchanged on a random nonempty subset of bit pairs
                                                                  -> LVS and extracted simulation
  seu      one ISC's P or N split input cut in pilar__dnul_1      -> the SEU suite

Every candidate set is derived from the cell list and the layout (connectivity by KLayout),
never typed. A draw whose damage changes nothing that the check is meant to see (no new
violation of the rule, no node split, the same function, a LEF rectangle still on its shape,
...) is drawn again from the same random stream, so a seed repeats a run exactly. Every kind
runs at each of the repository's SEEDS, so one run tries several places and every run tries
the same ones; MUTANT_SEED=n (or random) runs one other seed instead, for exploring.

  python -m pilar.signoff.mutants kinds                 the damage kinds (for make)
  python -m pilar.signoff.mutants seeds [SEED|random]   the run's seeds (SEEDS unless given)
  python -m pilar.signoff.mutants run KIND_SEED OUT.json
  python -m pilar.signoff.mutants table OUT.json KIND_SEED.json...   join, print the table
"""
import json
import random
import sys
import time
import traceback
from pathlib import Path

KINDS = ("spacing", "contact", "swap", "cut", "lef", "liberty", "cmp4", "seu")
ORDER = ("cmp4", "seu", "liberty", "spacing", "swap", "cut", "contact", "lef")   # slowest first (make)
TITLES = {"spacing": "1 spacing below rule", "contact": "2 only contact removed",
          "swap": "3 inputs swapped", "cut": "3 inner node cut", "lef": "4 LEF pin moved",
          "liberty": "5 Liberty delay halved", "cmp4": "6 cmp4 A/B swapped",
          "seu": "7 ISC input cut"}
MEANT = {"spacing": ("magic_drc", "klayout_drc"), "contact": ("lvs",), "swap": ("lvs", "sim"),
         "cut": ("lvs", "sim"), "lef": ("lef_check",), "liberty": ("interp",),
         "cmp4": ("lvs", "sim"), "seu": ("seu",)}
MAX_DRAWS = 400
SEEDS = (1, 2, 3)        # every run: each kind at each of these seeds (printed with the table)
CMP4 = "pilar__cmp4_1"
SEU_CELL = "pilar__dnul_1"
SIM_CORNER = "ss"        # the damaged copies' extracted simulation, like the SEU damaged run at one corner
# spacing damage: li1 li.3 and met1 met1.2/m1.2 (Magic's and the KLayout deck's rule names)
SPACING = {"li1": {"magic": "(li.3)", "klayout": "li.3"},
           "met1": {"magic": "(met1.2)", "klayout": "m1.2"}}


def _paths():
    from pilar.signoff.tools import BUILD
    return BUILD / "gds" / "pilar.gds", BUILD / "mutants", BUILD / "signoff"


# ---- connectivity of one cell (KLayout) --------------------------------------------------------
def nets(ly, name):
    """[{"name", "sd", "gate", "tap"}] per net of cell `name`: diff (less the gates), poly,
    tap, li1, met1..met3 joined by their contacts, named by the li1/met1/met2 labels. A net
    with "gate" but no "sd", "tap" or name is a floating gate."""
    import klayout.db as kdb
    from pilar.layers import LAYERS
    cell = ly.cell(name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    L = {n: l2n.make_layer(ly.layer(*LAYERS[n]), n)
         for n in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")}
    sd = L["diff"] - L["poly"]
    l2n.register(sd, "sd")
    for a, v, b in (("poly", "licon1", "li1"), ("tap", "licon1", "li1"), ("li1", "mcon", "met1"),
                    ("met1", "via", "met2"), ("met2", "via2", "met3")):
        l2n.connect(L[a]); l2n.connect(L[a], L[v]); l2n.connect(L[v], L[b]); l2n.connect(L[b])
    l2n.connect(sd); l2n.connect(sd, L["licon1"])
    for n in ("li1", "met1", "met2"):
        t = l2n.make_text_layer(ly.layer(*LAYERS[n + ".label"]), n + ".label")
        l2n.connect(L[n], t)
    l2n.extract_netlist()
    diff = kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS["diff"])))
    circ = l2n.netlist().circuit_by_name(name)
    out = []
    for net in circ.each_net():
        has = lambda r: not l2n.shapes_of_net(net, r, True).is_empty()
        gate = not l2n.shapes_of_net(net, L["poly"], True).interacting(diff).is_empty()
        out.append({"name": net.name or "", "sd": has(sd), "gate": gate, "tap": has(L["tap"])})
    return out


def summary(netlist):
    """(nodes that reach a device or a pin, floating gates)."""
    live = [n for n in netlist if n["sd"] or n["gate"] or n["tap"] or n["name"]]
    floating = [n for n in live if n["gate"] and not (n["sd"] or n["tap"] or n["name"])]
    return len(live), len(floating)


def cell_copy(base, name):
    """A layout holding only a copy of cell `name` of `base` (for trying a damage in memory)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = base.dbu
    ly.create_cell(name).copy_tree(base.cell(name))
    return ly


def tried(base, case):
    """The cell of case["cell"] damaged in memory: (layout, shapes changed)."""
    from pilar.signoff.damage import apply
    ly = cell_copy(base, case["cell"])
    return ly, apply(ly, case)


def read(lib):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(lib))
    return ly


# ---- the checks, as the sign-off runs them --------------------------------------------------------
def run_lvs(gds, cell, work):
    from pilar import cells as C
    from pilar.signoff import lvs
    r = lvs.check(gds, cell, C.get(cell).schematic, work / "lvs")
    return {"caught": not r["pass"], "detail": r["result"]}


def run_sim(gds, cell, work):
    """The extracted simulation against the Verilog model (every vector), at SIM_CORNER only: a
    damaged connection is a logic fault, which one corner shows (the comparator's 256 vectors
    took ngspice 296 s at tt and 66 s at ss in one run here, on a loaded machine)."""
    from pilar import cells as C
    from pilar.signoff import sim
    from pilar.signoff.extract import extract
    c = C.get(cell)
    netlist = extract(gds, cell, work / "sim", "pex")
    vecs = sim.vectors(c)
    r = sim.sim_logic(c, netlist, SIM_CORNER, work / "sim", vecs, sim.expected(c, vecs, work / "sim", c.model))
    outs = sorted({m["output"] for m in r["mismatches"]})
    return {"caught": not r["pass"],
            "detail": f"{len(r['mismatches'])} of {r['vectors']} vectors wrong at {SIM_CORNER} on {', '.join(outs) or '-'}"}


def guarded(fn, *a):
    """A check's verdict; a check that crashes has not caught anything (its error is kept)."""
    try:
        return fn(*a)
    except Exception as e:                # noqa: BLE001 - recorded in the row, the test fails
        return {"caught": False, "error": f"{type(e).__name__}: {e}",
                "trace": traceback.format_exc()[-2000:]}


def model_differs(cell, pairs, work):
    """Does exchanging the input pairs change the cell's outputs per its Verilog model (on the
    extracted simulation's own vectors)?"""
    from pilar.signoff import sim
    swap = {}
    for a, b in pairs:
        swap[a], swap[b] = b, a
    vecs = sim.vectors(cell)
    for d in ("model", "model_swapped"):
        (work / d).mkdir(parents=True, exist_ok=True)
    want = sim.expected(cell, vecs, work / "model", cell.model)
    swapped = [{p: v[swap.get(p, p)] for p in v} for v in vecs]
    got = sim.expected(cell, swapped, work / "model_swapped", cell.model)
    return want != got


# ---- 1: spacing ----------------------------------------------------------------------------------
def spacing_candidates(base, cellname):
    """[(layer, A index, B index, edge A, edge B)] of facing edges of two different shapes
    (merged) of li1 or met1, up to the rule + 0.5 um apart."""
    import klayout.db as kdb
    from pilar import tech as T
    from pilar.layers import LAYERS
    rules = {"li1": T.LI_S, "met1": T.M1_S}
    cell = base.cell(cellname)
    out = []
    for lname, rule in rules.items():
        reg = kdb.Region(cell.begin_shapes_rec(base.layer(*LAYERS[lname]))).merged()
        polys = list(reg.each())
        for ep in reg.isolated_check(round((rule + 0.5) / base.dbu), False, kdb.Metrics.Projection).each():
            ia = next((k for k, p in enumerate(polys) if p.touches(ep.first)), None)
            ib = next((k for k, p in enumerate(polys) if p.touches(ep.second)), None)
            if ia is None or ib is None or ia == ib:
                continue
            out.append((lname, ia, ib, ep.first, ep.second))
    return out


def spacing_box(ea, eb, gap, length, rng):
    """A box on shape A's edge `ea`, reaching towards B's edge `eb` up to `gap` (dbu), across a
    stretch of at most `length` of the edges' common span; None if they are not parallel."""
    import klayout.db as kdb
    vertical = ea.p1.x == ea.p2.x and eb.p1.x == eb.p2.x
    horizontal = ea.p1.y == ea.p2.y and eb.p1.y == eb.p2.y
    if not (vertical or horizontal):
        return None
    if vertical:
        a, b = ea.p1.x, eb.p1.x
        lo = max(min(ea.p1.y, ea.p2.y), min(eb.p1.y, eb.p2.y))
        hi = min(max(ea.p1.y, ea.p2.y), max(eb.p1.y, eb.p2.y))
    else:
        a, b = ea.p1.y, eb.p1.y
        lo = max(min(ea.p1.x, ea.p2.x), min(eb.p1.x, eb.p2.x))
        hi = min(max(ea.p1.x, ea.p2.x), max(eb.p1.x, eb.p2.x))
    if hi - lo < length[0] or abs(b - a) <= gap:
        return None
    span = min(hi - lo, length[1])
    start = lo + 5 * rng.randrange((hi - lo - span) // 5 + 1)
    end = b - gap if b > a else b + gap
    a0, a1 = sorted((a, end))
    if vertical:
        return kdb.Box(a0, start, a1, start + span)
    return kdb.Box(start, a0, start + span, a1)


def draw_spacing(rng, base, cells):
    import klayout.db as kdb
    from pilar import tech as T
    from pilar.layers import LAYERS
    rules = {"li1": T.LI_S, "met1": T.M1_S}
    widths = {"li1": T.LI_W, "met1": T.M1_W}
    dbu = base.dbu
    cands = {c: spacing_candidates(base, c) for c in cells}
    pool = [c for c in cells if cands[c]]
    rejected = 0
    for _ in range(MAX_DRAWS):
        cell = rng.choice(pool)
        lname, ia, ib, ea, eb = rng.choice(cands[cell])
        if rng.random() < 0.5:
            ia, ib, ea, eb = ib, ia, eb, ea
        rule = round(rules[lname] / dbu)
        gap = 5 * rng.randrange(10, (rule - 20) // 5 + 1)          # 0.05 .. rule - 0.02 um
        box = spacing_box(ea, eb, gap, (round(widths[lname] / dbu), round(0.6 / dbu)), rng)
        ok = box is not None
        if ok:
            layer = base.layer(*LAYERS[lname])
            src = base.cell(cell)
            reg = kdb.Region(src.begin_shapes_rec(layer)).merged()
            polys = list(reg.each())
            others = kdb.Region([p for k, p in enumerate(polys) if k not in (ia, ib)])
            bnd = kdb.Region(src.begin_shapes_rec(base.layer(*LAYERS["prBoundary"]))).bbox()
            dbox = kdb.DBox(*(v * dbu for v in (box.left, box.bottom, box.right, box.top)))
            case = {"cell": cell, "add": {"layer": lname, "box": [round(v, 3) for v in
                                                                   (dbox.left, dbox.bottom, dbox.right, dbox.top)]}}
            ly, _ = tried(base, case)
            new = kdb.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*LAYERS[lname]))).merged()
            ok = (bnd.contains(box.p1) and bnd.contains(box.p2)
                  and new.count() == reg.count()                      # joins A only, touches nothing
                  and kdb.Region(box).sized(rule - 1).interacting(others).is_empty()
                  and new.isolated_check(rule).count() > reg.isolated_check(rule).count())
        if ok:
            where = f"{lname} box {case['add']['box']}, gap {gap * dbu:.3f} < {rules[lname]}"
            return case, where, rejected
        rejected += 1
    raise RuntimeError(f"no spacing damage found in {MAX_DRAWS} draws")


def run_spacing(rng, lib, work):
    from pilar import cells as C
    from pilar.build import placements
    from pilar.signoff import drc
    from pilar.signoff.damage import damage
    base = read(lib)
    cells = [c.name for c in C.CELLS]
    case, where, rejected = draw_spacing(rng, base, cells)
    gds = damage(lib, case, work / "damaged.gds")
    placements(gds, case["cell"], work)
    names = SPACING[case["add"]["layer"]]
    checks = {}
    try:
        r = drc.check(work / "tapped.gds", f"tapped__{case['cell']}", work)
        m = sum(v for k, v in r["magic_rules"].items() if names["magic"] in k)
        k = sum(v for c, v in r["klayout_rules"].items() if c == names["klayout"])
        checks["magic_drc"] = {"caught": m > 0, "detail": f"{m} x {names['magic']} ({r['magic']} errors)"}
        checks["klayout_drc"] = {"caught": k > 0, "detail": f"{k} x {names['klayout']} ({r['klayout']} errors)"}
    except Exception as e:                # noqa: BLE001
        checks = {n: {"caught": False, "error": f"{type(e).__name__}: {e}"} for n in MEANT["spacing"]}
    return case["cell"], where, rejected, checks


# ---- 2: the only contact of a node ---------------------------------------------------------------
def contact_candidates(base, cellname):
    """[(layer, box)] of every licon1 on diffusion or poly (not tap) and every mcon."""
    import klayout.db as kdb
    from pilar.layers import LAYERS
    cell = base.cell(cellname)
    tap = kdb.Region(cell.begin_shapes_rec(base.layer(*LAYERS["tap"])))
    under = (kdb.Region(cell.begin_shapes_rec(base.layer(*LAYERS["diff"])))
             + kdb.Region(cell.begin_shapes_rec(base.layer(*LAYERS["poly"]))))
    out = []
    for lname in ("licon1", "mcon"):
        for s in cell.shapes(base.layer(*LAYERS[lname])).each():
            b = s.bbox()
            r = kdb.Region(b)
            if lname == "licon1" and (r.interacting(under).is_empty() or not r.interacting(tap).is_empty()):
                continue
            out.append((lname, b))
    return sorted(out, key=lambda t: (t[0], t[1].left, t[1].bottom))


def draw_contact(rng, base, cells):
    cands = {c: contact_candidates(base, c) for c in cells}
    pool = [c for c in cells if cands[c]]
    before = {}
    rejected = 0
    for _ in range(MAX_DRAWS):
        cell = rng.choice(pool)
        lname, b = rng.choice(cands[cell])
        d = 0.01
        box = [round(b.left * base.dbu + d, 3), round(b.bottom * base.dbu + d, 3),
               round(b.right * base.dbu - d, 3), round(b.top * base.dbu - d, 3)]
        case = {"cell": cell, "remove": {"layers": [lname], "box": box}}
        if cell not in before:
            before[cell] = summary(nets(base, cell))
        ly, changed = tried(base, case)
        if changed == 1 and summary(nets(ly, cell))[0] > before[cell][0]:
            return case, f"{lname} at {box}", rejected
        rejected += 1
    raise RuntimeError(f"no single contact found in {MAX_DRAWS} draws")


def run_contact(rng, lib, work):
    from pilar import cells as C
    from pilar.signoff.damage import damage
    base = read(lib)
    cells = [c.name for c in C.CELLS if c.kind not in ("tap", "fill")]
    case, where, rejected = draw_contact(rng, base, cells)
    gds = damage(lib, case, work / "damaged.gds")
    return case["cell"], where, rejected, {"lvs": guarded(run_lvs, gds, case["cell"], work)}


# ---- 3: two inputs swapped; an inner node cut ----------------------------------------------------
def run_swap(rng, lib, work):
    from pilar import cells as C
    from pilar.signoff.damage import damage
    # every input pair of every logic and state cell but the comparator (damage 6 swaps its
    # inputs, and its simulation is the slowest); the model decides which pairs are asymmetric
    cands = [(c, (a, b)) for c in C.CELLS if c.kind in ("logic", "state") and c.name != CMP4
             for k, a in enumerate(c.inputs) for b in c.inputs[k + 1:]]
    rejected = 0
    for n in range(MAX_DRAWS):
        c, pair = rng.choice(cands)
        if model_differs(c, [pair], work / f"draw{n}"):
            break
        rejected += 1
    else:
        raise RuntimeError(f"no asymmetric input pair in {MAX_DRAWS} draws")
    case = {"cell": c.name, "swap_labels": [list(pair)]}
    gds = damage(lib, case, work / "damaged.gds")
    return c.name, f"pin labels {pair[0]} <-> {pair[1]}", rejected, {
        "lvs": guarded(run_lvs, gds, c.name, work), "sim": guarded(run_sim, gds, c.name, work)}


def cut_candidates(base, cellname):
    """[(layer, box)] of every drawn wire shape (li1, met1..met3); draw_cut keeps the cuts
    that leave a piece of an unlabelled node driving only gates."""
    cell = base.cell(cellname)
    from pilar.layers import LAYERS
    out = [(lname, s.bbox()) for lname in ("li1", "met1", "met2", "met3")
           for s in cell.shapes(base.layer(*LAYERS[lname])).each()]
    return sorted(out, key=lambda t: (t[0], t[1].left, t[1].bottom))


CUTS_OF = {"li1": ("licon1", "mcon"), "met1": ("mcon", "via"), "met2": ("via", "via2"),
           "met3": ("via2",)}


def contacts_landed(base, ly, cell, lname):
    """Does every contact that sat on `lname` still sit on it after the damage? A cut must
    take wire only: Magic reads a contact as joining both of its layers even where one is
    missing (its contact images are grown past the cut), so a contact left without its metal
    still connects in Magic's extraction although the wafer would be open there."""
    import klayout.db as kdb
    from pilar.layers import LAYERS
    reg = lambda l, n: kdb.Region(l.cell(cell).begin_shapes_rec(l.layer(*LAYERS[n])))
    old, new = reg(base, lname), reg(ly, lname)
    return all(((reg(base, v) & old) - new).is_empty() for v in CUTS_OF[lname])


def draw_cut(rng, base, cells):
    cands = {c: cut_candidates(base, c) for c in cells}
    before = {}
    rejected = 0
    for _ in range(MAX_DRAWS):
        cell = rng.choice(cells)
        lname, b = rng.choice(cands[cell])
        # a thin slice across the shape's middle: every wire shape crossing it goes
        d, u = 0.005, base.dbu
        if b.width() >= b.height():
            cx = round(b.center().x * u, 3)
            box = [cx - d, round(b.bottom * u + d, 3), cx + d, round(b.top * u - d, 3)]
        else:
            cy = round(b.center().y * u, 3)
            box = [round(b.left * u + d, 3), cy - d, round(b.right * u - d, 3), cy + d]
        box = [round(v, 3) for v in box]
        case = {"cell": cell, "remove": {"layers": [lname], "box": box}}
        if cell not in before:
            nl = nets(base, cell)
            before[cell] = (summary(nl), {n["name"] for n in nl if n["name"]},
                            sum(1 for n in nl if n["name"]))
        ly, changed = tried(base, case)
        if not contacts_landed(base, ly, cell, lname):
            rejected += 1
            continue
        nl = nets(ly, cell)
        (live, floating), names = summary(nl), {n["name"] for n in nl if n["name"]}
        # a new floating gate and no pin's net touched (an inner node): pin nets keep one piece
        pin_pieces = sum(1 for n in nl if n["name"])
        if (changed and floating > before[cell][0][1] and live > before[cell][0][0]
                and names == before[cell][1] and pin_pieces == before[cell][2]):
            return case, f"{lname} cut at {box} ({changed} shape{'s' if changed > 1 else ''})", rejected
        rejected += 1
    raise RuntimeError(f"no inner-node cut found in {MAX_DRAWS} draws")


def run_cut(rng, lib, work):
    from pilar import cells as C
    from pilar.signoff.damage import damage
    base = read(lib)
    # logic and state cells; the hardened latches are left to the SEU damage (7): their
    # redundancy is made to mask one stuck node, so the logic simulation cannot see it
    cells = [c.name for c in C.CELLS if c.kind in ("logic", "state") and not c.seu]
    case, where, rejected = draw_cut(rng, base, cells)
    gds = damage(lib, case, work / "damaged.gds")
    return case["cell"], where, rejected, {
        "lvs": guarded(run_lvs, gds, case["cell"], work), "sim": guarded(run_sim, gds, case["cell"], work)}


# ---- 4: a LEF pin moved off its shape -------------------------------------------------------------
def run_lef(rng, lib, work):
    import re
    import klayout.db as kdb
    from pilar import cells as C
    from pilar.signoff.tools import BUILD
    from pilar.views import lef
    src = BUILD / "views" / "pilar.lef"
    if not src.exists():
        raise RuntimeError(f"no {src}: run the lef stage first")
    text = src.read_text()
    views = lef.parse(src)
    cands = [(c.name, p, k) for c in C.CELLS if c.name in views for p in c.inputs + c.outputs
             for k, (l, r) in enumerate(views[c.name]["pins"].get(p, [])) if l in ("li1", "met1")]
    rejected = 0
    for _ in range(MAX_DRAWS):
        cell, pin, k = rng.choice(cands)
        lname, r = views[cell]["pins"][pin][k]
        dx = rng.choice((-1, 1)) * 0.005 * rng.randrange(20, 201)     # 0.1 .. 1 um
        dy = rng.choice((-1, 1)) * 0.005 * rng.randrange(20, 201) if rng.random() < 0.5 else 0.0
        moved = (round(r[0] + dx, 3), round(r[1] + dy, 3), round(r[2] + dx, 3), round(r[3] + dy, 3))
        w, h = views[cell]["size"]
        own = kdb.Region([kdb.Box(*(round(v * 1000) for v in q)) for l, q in views[cell]["pins"][pin]
                          if l == lname])
        off = not (kdb.Region(kdb.Box(*(round(v * 1000) for v in moved))) - own).is_empty()
        if off and moved[0] >= 0 and moved[1] >= 0 and moved[2] <= w and moved[3] <= h:
            break
        rejected += 1
    else:
        raise RuntimeError(f"no LEF pin move found in {MAX_DRAWS} draws")
    rect = lambda q: "RECT " + " ".join(f"{v:.3f}" for v in q) + " ;"
    m = re.search(rf"MACRO {cell}\n.*?END {cell}\n", text, re.S)
    pm = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", m.group(0), re.S)
    block = pm.group(0)
    lines = block.split("\n")
    hits = [i for i, l in enumerate(lines) if l.strip() == rect(r)]
    lines[hits[0]] = lines[hits[0]].replace(rect(r), rect(moved))
    bad = text[:m.start() + pm.start()] + "\n".join(lines) + text[m.start() + pm.end():]
    if bad == text:
        raise RuntimeError("the LEF copy is unchanged")
    out = work / "pilar.lef"
    out.write_text(bad)
    where = f"{pin} {lname} {r} -> {moved}"

    def check():
        res = lef.check(lib, out)[cell]
        errs = [e for e in res["errors"] if e.startswith(f"{pin} ")]
        return {"caught": not res["pass"] and bool(errs), "detail": "; ".join(errs) or "no error"}
    return cell, where, rejected, {"lef_check": guarded(check)}


# ---- 5: a Liberty delay halved --------------------------------------------------------------------
def liberty_file(corner):
    """The Liberty the check reads: build/views/ (the lib stage's) if there, else lib/."""
    from pilar.signoff.tools import ROOT
    from pilar.views import check as K
    p = K.lib_path(corner)
    return p if p.exists() else ROOT / "lib" / p.name


def halve_table(text, cell, pin, output, table):
    """The Liberty text with every value of `table` (cell_rise/cell_fall) of the timing groups
    of `output` related to `pin` in `cell` halved (4 significant digits, as written)."""
    import re
    from pilar.views import char as CH

    def span(s, start):                   # index after the brace that closes the one at start
        depth = 0
        for k in range(start, len(s)):
            depth += {"{": 1, "}": -1}.get(s[k], 0)
            if depth == 0:
                return k + 1
        raise ValueError("unbalanced braces")

    m = re.search(rf'\bcell \("{re.escape(cell)}"\) \{{', text)
    c0 = m.end() - 1
    c1 = span(text, c0)
    body = text[c0:c1]
    p = re.search(rf'\bpin \("{re.escape(output)}"\) \{{', body)
    p0 = p.end() - 1
    p1 = span(body, p0)
    pbody = body[p0:p1]
    out, pos, n = [], 0, 0
    for t in re.finditer(r"\btiming \(\) \{", pbody):
        t0 = t.end() - 1
        t1 = span(pbody, t0)
        tb = pbody[t0:t1]
        if f'related_pin : "{pin}"' not in tb or "constraint" in tb:
            continue
        g = re.search(rf"\b{table} \(\"?\w+\"?\) \{{", tb)
        if not g:
            continue
        g0, g1 = g.end() - 1, span(tb, g.end() - 1)
        v = re.search(r'values \((.*?)\);', tb[g0:g1], re.S)
        half = re.sub(r"-?[0-9.]+(?:e[-+]?\d+)?",
                      lambda x: f"{CH.sig(float(x.group(0)) / 2):g}", v.group(1))
        a = t0 + g0 + v.start(1)
        out.append(pbody[pos:a] + half)
        pos = t0 + g0 + v.end(1)
        n += 1
    if not n:
        raise ValueError(f"{cell}: no {table} of {pin} -> {output}")
    pbody = "".join(out) + pbody[pos:]
    return text[:c0] + body[:p0] + pbody + body[p1:] + text[c1:]


def run_liberty(rng, lib, work):
    from pilar import cells as C
    from pilar.signoff.tools import BUILD
    from pilar.views import char as CH
    from pilar.views import check as K
    corner = rng.choice(sorted(CH.CORNERS))
    path = liberty_file(corner)
    text = path.read_text()
    parsed = K.parse_liberty(text)
    libg = parsed[2]
    present = {args[0] for name, args, _ in libg["groups"] if name == "cell"}
    char = lambda c: BUILD / "signoff" / c.name / f"char_{corner}.json"
    # the re-simulation replays the characterization's timeline (its settle time): a cell the
    # Liberty lacks, or with no characterization result here, is left out and named
    timed = [c for c in C.CELLS if c.kind in ("logic", "state")]
    cells = [c for c in timed if c.name in present and char(c).exists()]
    excluded = {c.name: "not in the Liberty" if c.name not in present else "no char result"
                for c in timed if c not in cells}
    if not cells:
        raise RuntimeError(f"no cell of {path} has a characterization result at {corner}: run make char")
    rejected = 0
    for _ in range(MAX_DRAWS):
        c = rng.choice(cells)
        tables = K.timing_tables(parsed, c.name)
        arclist = CH.arcs(c, CH.step_fn(c, CH.behaviour(c, work / "model" / c.name)))
        # points where the halved delay is still compared relative to itself (not near zero)
        points = []
        for arc in arclist:
            pin, o, _, oedge = arc[:4]
            pre = "rise" if oedge else "fall"
            if (pin, o, f"cell_{pre}") not in tables:
                continue
            for i in range(len(CH.SLEWS) - 1):
                for j in range(len(CH.LOADS) - 1):
                    s, l = K.between(i, j)
                    d = K.bilinear(CH.SLEWS, CH.LOADS, tables[(pin, o, f"cell_{pre}")], s, l)
                    t = K.bilinear(CH.SLEWS, CH.LOADS, tables[(pin, o, f"{pre}_transition")], s, l)
                    if abs(d) / 2 >= K.NEAR_ZERO * t and d != 0:
                        points.append((arc, i, j))
        if points:
            break
        rejected += 1
    else:
        raise RuntimeError(f"no Liberty arc found in {MAX_DRAWS} draws")
    arc, i, j = rng.choice(points)
    pin, o, _, oedge = arc[:4]
    table = f"cell_{'rise' if oedge else 'fall'}"
    bad = halve_table(text, c.name, pin, o, table)
    bad_tables = K.timing_tables(K.parse_liberty(bad), c.name)
    slew, load = K.between(i, j)
    if bad == text or bad_tables[(pin, o, table)] == tables[(pin, o, table)]:
        raise RuntimeError("the Liberty copy is unchanged")
    out = work / path.name
    out.write_text(bad)
    where = f"{corner} {pin}->{o} {table} x0.5, at {slew:.4g} ns, {load:.4g} pF"

    def check():
        got = K.resimulate(c, corner, arc, i, j, work / "sim")
        intact = K.compare(got, tables, arc, slew, load)
        damaged = K.compare(got, bad_tables, arc, slew, load)
        detail = (f"delay error {damaged['delay']['error']:.0%} relative to {damaged['delay']['relative_to']} "
                  f"(intact table: {intact['delay']['error']:.1%}; spice {got['delay'] * 1e3:.1f} ps, "
                  f"halved table {damaged['delay']['liberty'] * 1e3:.1f} ps)")
        ok = (not damaged["pass"] and damaged["delay"]["relative_to"] == "delay"
              and damaged["delay"]["error"] > K.INTERP_TOL and intact["pass"])
        return {"caught": ok, "detail": detail + ("" if intact["pass"] else "; INTACT TABLE FAILS TOO"),
                "file": str(path), "excluded_cells": excluded}
    return c.name, where, rejected, {"interp": guarded(check)}


# ---- 6: the comparator's A and B swapped ----------------------------------------------------------
def run_cmp4(rng, lib, work):
    from pilar import cells as C
    from pilar.signoff.damage import damage
    c = C.get(CMP4)
    bits = sorted({p[1:] for p in c.inputs})
    rejected = 0
    for n in range(MAX_DRAWS):
        mask = rng.randrange(1, 1 << len(bits))
        pairs = [[f"A{b}", f"B{b}"] for k, b in enumerate(bits) if mask >> k & 1]
        if model_differs(c, pairs, work / f"draw{n}"):
            break
        rejected += 1
    else:
        raise RuntimeError("no A/B swap changes the comparator's function")
    gds = damage(lib, {"cell": CMP4, "swap_labels": pairs}, work / "damaged.gds")
    return CMP4, "bits " + ",".join(p[0][1:] for p in pairs) + " (A<->B)", rejected, {
        "lvs": guarded(run_lvs, gds, CMP4, work), "sim": guarded(run_sim, gds, CMP4, work)}


# ---- 7: one ISC's split input cut -----------------------------------------------------------------
def run_seu(rng, lib, work):
    from pilar.signoff import seu
    intact_path = _paths()[2] / SEU_CELL / "seu_tt.json"
    if not intact_path.exists():
        raise RuntimeError(f"no {intact_path}: run the seu stage first")
    intact = json.loads(intact_path.read_text())
    base = read(lib)
    before = summary(nets(base, SEU_CELL))
    rejected = 0
    for n in range(MAX_DRAWS):
        case = {"cell": SEU_CELL, "isc": rng.randrange(6), "gate": rng.choice("PN")}
        wd = work / f"isc{case['isc']}_{case['gate']}"
        try:
            r = seu.damaged(lib, case, intact, wd)
        except ValueError:                # the cut removed nothing: draw again
            rejected += 1
            continue
        after = summary(nets(read(wd / "damaged.gds"), SEU_CELL))
        if after[1] > before[1]:
            break
        rejected += 1
    else:
        raise RuntimeError("no ISC cut found")
    where = f"ISC{case['isc']} {case['gate']} gate mcon at {r['site_um']}"
    detail = (f"by {r['caught_by']}: Q failures {len(r.get('q_failures', []))}, "
              f"node-state differences {len(r.get('state_differences', []))} of 42 pairs")
    return SEU_CELL, where, rejected, {"seu": {"caught": bool(r["flagged"]), "detail": detail}}


# ---- driver ---------------------------------------------------------------------------------------
def run(kind, seed, out):
    from pilar.signoff.tools import write_json
    lib, root, _ = _paths()
    work = root / f"{kind}_{seed}"
    if work.exists():
        import shutil
        shutil.rmtree(work)
    work.mkdir(parents=True)
    rng = random.Random(f"{seed}:{kind}")
    t0 = time.time()
    row = {"kind": kind, "damage": TITLES[kind], "seed": seed, "meant": list(MEANT[kind])}
    try:
        cell, where, rejected, checks = globals()[f"run_{kind}"](rng, lib, work)
        row.update(cell=cell, where=where, redraws=rejected, checks=checks)
    except Exception as e:                # noqa: BLE001 - no damage made: the row says why
        row.update(cell="-", where=f"no damage: {type(e).__name__}: {e}", redraws=None,
                   checks={n: {"caught": False, "error": "not run"} for n in MEANT[kind]},
                   trace=traceback.format_exc()[-3000:])
    row["caught"] = all(row["checks"].get(n, {}).get("caught") for n in MEANT[kind])
    row["seconds"] = round(time.time() - t0, 1)
    write_json(out, row)
    print(f"mutant {kind}: {row['cell']} {row['where']}: "
          + ", ".join(f"{n} {'caught' if v.get('caught') else 'MISSED'}" for n, v in row["checks"].items()),
          flush=True)


def table(rows):
    head = ("damage", "seed", "cell", "where", "caught by")
    body = [(r["damage"], str(r["seed"]), r["cell"], r["where"],
             ", ".join(f"{n}: {'yes' if r['checks'].get(n, {}).get('caught') else 'NO'}" for n in r["meant"]))
            for r in rows]
    wid = [max(len(x[k]) for x in [head, *body]) for k in range(4)]
    fmt = lambda x: "  ".join(f"{x[k]:<{wid[k]}}" for k in range(4)) + f"  {x[4]}"
    lines = [fmt(head)]
    lines.append("-" * len(lines[0]))
    lines += [fmt(x) for x in body]
    return "\n".join(lines)


def join(out, parts):
    from pilar.signoff.tools import write_json
    rows = [json.loads(Path(p).read_text()) for p in parts]
    rows.sort(key=lambda r: (KINDS.index(r["kind"]), r["seed"]))
    seeds = sorted({r["seed"] for r in rows})
    missing = [f"{k}_{s}" for k in KINDS for s in seeds
               if (k, s) not in {(r["kind"], r["seed"]) for r in rows}]
    write_json(out, {"seeds": seeds, "rows": rows, "missing": missing,
                     "pass": not missing and all(r["caught"] for r in rows)})
    print(f"\nmutants: seeds {' '.join(map(str, seeds))} (MUTANT_SEED=n runs seed n alone)\n"
          f"{table(rows)}", flush=True)
    if missing or not all(r["caught"] for r in rows):
        sys.exit("mutants: a damage was not caught by every check meant for it (see the table)")


def main(argv):
    if argv == ["kinds"]:
        print(" ".join(ORDER))
    elif argv[:1] == ["seeds"] and len(argv) <= 2:
        arg = argv[1] if argv[1:] else ""
        seeds = (SEEDS if arg == "" else [random.SystemRandom().randrange(1 << 30)] if arg == "random"
                 else [int(arg)])
        print(" ".join(map(str, seeds)))
    elif argv[:1] == ["run"] and len(argv) == 3 and argv[1].rpartition("_")[0] in KINDS:
        kind, _, seed = argv[1].rpartition("_")
        run(kind, int(seed), argv[2])
    elif argv[:1] == ["table"] and len(argv) >= 3:
        join(argv[1], argv[2:])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
