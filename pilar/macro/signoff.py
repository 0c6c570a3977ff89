"""Sign-off of the routed macro (build/macro/<top>.gds): the merge, DRC, rails and LVS.

  python -m pilar.macro.signoff merge LIB.gds ROUTED.def TILED.gds OUT.gds
                                         KLayout (flows/macro/merge.py): the tiled GDS with
                                         the routed signal wires and the I/O pins
  python -m pilar.macro.signoff drc GDS DEF OUT.json
                                         Magic drc(full) and the kit's KLayout deck (feol, beol,
                                         offgrid) on the routed GDS, and the rails check on the
                                         placed design (the routed DEF)
  python -m pilar.macro.signoff lvs GDS OUT.json
                                         netgen: the Magic extraction against the structural
                                         netlist with power pins and our cells' schematics
"""
import os
import re
import shutil
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.cells import ROW_H
from pilar.macro import netlist as N
from pilar.macro.layout import TILED
from pilar.signoff.tools import BUILD, FLOWS, pdk, run, write_json

M = BUILD / "macro"
TECH_LEF = pdk() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
CELL_LEF = BUILD / "views" / "pilar.lef"


def cpu():
    """CPU seconds of this process and its finished children (the tools it ran)."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def need(*paths):
    gone = [str(p) for p in paths if not Path(p).is_file()]
    if gone:
        raise SystemExit(f"missing input: {', '.join(gone)}")


def cut_wire(routed_def, net, out):
    """A damaged copy of the routed DEF: the longest wire of `net` removed (a wire between two
    of its pins cut; a short one may lie within the via pads at its ends and cut nothing).
    Raises if the net has no wire."""
    text = Path(routed_def).read_text()
    nets = text.split("\nNETS", 1)[1]
    m = re.search(rf"^\s*- {re.escape(net)}\b.*?;", nets, re.M | re.S)
    if not m:
        raise ValueError(f"{routed_def}: no net {net}")
    parts = re.split(r"\n\s*NEW ", m.group(0))

    def length(part):               # "met1 ( x y ) ( x2|* y2|* ...": a wire; vias and RECTs: 0
        w = re.search(r"(\w+) \( (\d+) (\d+) \) \( (\*|\d+) (\*|\d+)", part)
        if not w:
            return 0
        x, y = int(w.group(2)), int(w.group(3))
        x2, y2 = (x if w.group(4) == "*" else int(w.group(4))), (y if w.group(5) == "*" else int(w.group(5)))
        return abs(x2 - x) + abs(y2 - y)
    k = max(range(1, len(parts)), key=lambda i: length(parts[i]), default=None)
    if k is None or not length(parts[k]):
        raise ValueError(f"{routed_def}: net {net} has no routed wire to cut")
    cut = "\n      NEW ".join(parts[:k] + parts[k + 1:])
    Path(out).write_text(text.replace(m.group(0), cut, 1))
    return parts[k].split("\n")[0].strip()


def merge(lib, routed_def, tiled, out):
    need(lib, routed_def, tiled, CELL_LEF)
    t0, c0 = time.time(), cpu()
    run([sys.executable, str(FLOWS / "macro" / "merge.py"), str(Path(routed_def).resolve()),
         str(Path(tiled).resolve()), TILED, str(TECH_LEF), str(CELL_LEF.resolve()),
         str(pdk() / "libs.tech/klayout/tech/sky130A.map"), N.TOP, str(Path(out).resolve())],
        Path(out).parent, "merge.log")
    print(f"merged {out}: {time.time() - t0:.1f} s wall, {cpu() - c0:.1f} s CPU")


# ---- the placed design, read back from the routed DEF ------------------------------------
def read_def(path):
    """(units, rows [(y, orient)], components [(name, master, x, y, orient)],
    rails {y: net} of the special nets' met1 rails (full-width met1 shapes))."""
    text = Path(path).read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    die = [int(v) for v in re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups()]
    rows = [(int(m.group(2)), m.group(3)) for m in
            re.finditer(r"^ROW (\S+) pilar_row -?\d+ (-?\d+) (\w+)", text, re.M)]
    comps = text.split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    insts = [(m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)) for m in
             re.finditer(r"^\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)",
                         comps, re.M)]
    special = text.split("\nSPECIALNETS", 1)[1].split("END SPECIALNETS", 1)[0]
    rails = {}
    for block in re.split(r"\n\s*- ", special)[1:]:
        net = block.split()[0]
        found = [(int(x0), int(x1), (int(y0) + int(y1)) // 2) for x0, y0, x1, y1 in re.findall(
            r"RECT met1 \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", block)]
        # OpenROAD writes them back as paths: ROUTED met1 <width> ( x0 y ) ( x1 y )
        found += [(int(x0), int(x1), int(y0)) for x0, y0, x1, y1 in re.findall(
            r"ROUTED met1 \d+ (?:\+ SHAPE \w+ )?\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", block)
            if y0 == y1]
        for x0, x1, y in found:
            if x0 <= die[0] and x1 >= die[2]:
                if rails.setdefault(y, net) != net:
                    raise SystemExit(f"{path}: rails of {rails[y]} and {net} at y = {y}")
    return units, rows, insts, rails


def rails_check(def_file):
    """Every double-height instance has VGND on both outer rails and VPWR in the middle (the
    special nets' met1 rails of the placed design), and its rows are N below, FS above."""
    units, rows, insts, rails = read_def(def_file)
    h = round(ROW_H * units)
    orient = dict(rows)
    bad, n = [], 0
    for name, master, x, y, o in insts:
        cell = C.BY_NAME.get(master)
        if cell is None:
            raise SystemExit(f"{def_file}: {name} is a {master}, not a PILAR cell")
        if cell.rows != 2:
            continue
        n += 1
        got = [rails.get(y), rails.get(y + h), rails.get(y + 2 * h)]
        if got != ["VGND", "VPWR", "VGND"] or (orient.get(y), orient.get(y + h)) != ("N", "FS"):
            bad.append({"inst": name, "y": y / units, "rails": got,
                        "rows": [orient.get(y), orient.get(y + h)]})
    return {"double_height": n, "rails": len(rails), "bad": bad,
            "pass": n > 0 and bool(rails) and not bad}


def drc(gds, def_file, out):
    from pilar.signoff.drc import check
    need(gds, def_file)
    t0, c0 = time.time(), cpu()
    work = M / "routed_drc"
    work.mkdir(parents=True, exist_ok=True)
    local = work / f"{N.TOP}.gds"            # the kit's deck writes its report beside its input
    shutil.copyfile(gds, local)
    res = check(local, N.TOP, work)
    res["rails_check"] = rails_check(def_file)
    res["pass"] = res["pass"] and res["rails_check"]["pass"]
    res["seconds"], res["cpu_seconds"] = round(time.time() - t0, 1), round(cpu() - c0, 1)
    write_json(out, res)


# ---- LVS -----------------------------------------------------------------------------------
def lvs(gds, out, work=None):
    """netgen: the Magic extraction of the routed macro against the structural netlist
    (netlist.verilog with power pins) read with our cells' hand-written schematics; cells
    without devices (tap, fill) ignored on both sides. `work`: the run folder (a damaged copy's
    own)."""
    from pilar.signoff.extract import extract
    from pilar.signoff.lvs import setup_ignoring_empty_cells
    need(gds)
    t0, c0 = time.time(), cpu()
    work = Path(work or M / "routed_lvs")
    work.mkdir(parents=True, exist_ok=True)
    layout = extract(gds, N.TOP, work, "block")
    ref = work / f"{N.TOP}.pwr.v"
    ref.write_text(N.verilog(power=True))
    used = sorted({c for _, c, _ in N.instances()})
    cells = work / "cells.spice"
    cells.write_text("".join(C.get(c).schematic.read_text() + "\n" for c in used))
    setup = setup_ignoring_empty_cells(work / "setup.tcl")
    script = work / "lvs.tcl"
    script.write_text(
        f"set c1 [readnet spice {layout.resolve()}]\n"
        f"set c2 [readnet verilog {ref.resolve()}]\n"
        f"readnet spice {cells.resolve()} $c2\n"
        f'lvs "$c1 {N.TOP}" "$c2 {N.TOP}" {setup.resolve()} netgen.txt -json\n')
    report = work / "netgen.txt"
    report.unlink(missing_ok=True)
    run(["netgen", "-batch", "source", str(script)], work, "netgen.log")
    text = report.read_text(errors="replace")
    final = re.findall(r"Final result: (.*)", text)
    top_ok = bool(final) and final[-1].strip().startswith("Circuits match uniquely")
    res = {"layout": N.TOP, "reference": "pilar/macro/netlist.py (structural, power pins) with "
           "cells/<cell>/<cell>.spice", "match": top_ok,
           "property_errors": "Property errors were found" in text,
           "pin_mismatch": "failed pin matching" in text or "Mismatch in pin" in text,
           "result": final[-1] if final else "no final result",
           "ignored": [c.name for c in C.CELLS if c.kind in ("tap", "fill")],
           "seconds": round(time.time() - t0, 1), "cpu_seconds": round(cpu() - c0, 1)}
    res["pass"] = res["match"] and not res["property_errors"] and not res["pin_mismatch"]
    write_json(out, res)


def main(argv):
    verbs = {"merge": (merge, 4), "drc": (drc, 3), "lvs": (lvs, 2)}
    if not argv or argv[0] not in verbs or len(argv) - 1 != verbs[argv[0]][1]:
        sys.exit(__doc__)
    verbs[argv[0]][0](*argv[1:])


if __name__ == "__main__":
    main(sys.argv[1:])
