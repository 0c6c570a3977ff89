"""The register macro in a block: its LEF (CLASS BLOCK, build/macro/pilar_regs4x8.lef) and routed
GDS proved by a small block around it. blocks/pilar_macro_top.v (one pilar_regs4x8, a few
drivers and readers of its pins, a tie cell) goes through OpenROAD (flows/macro_block/pnr.tcl,
pdn.tcl, route.tcl: the macro FIXED in the core, rows cut around it, taps, the power grid joined
to its met4 straps, placement, global and detailed route, fill), is merged by KLayout
(flows/macro_block/merge.py: our cells and the macro's routed GDS), and signed off: Magic
drc(full) and the kit's KLayout deck, and netgen LVS of the Magic extraction against OpenROAD's
powered netlist read with our cells' schematics and the macro's structural netlist with power.

  python -m pilar.macro.inblock [OUT.json]     the whole run; OUT.json defaults to
                                               build/macro/in_block.json

Result: {"lef_warnings": OpenROAD's [WARNING]/[ERROR] lines while it reads the macro LEF,
"warnings": every other such line of the two OpenROAD runs, "unexpected_warnings": those not in
KNOWN, "route_drvs", "route_iterations", "drc": {magic, klayout, klayout_sections, ...},
"lvs": {match, property_errors, result, ...}, "steps": wall and CPU seconds per step,
"seconds" (wall, whole run), "pass"}. Work files in build/macro/inblock/.

The macro has no Liberty for a block (pilar/macro/views.py derives a scalar one from the
ideal-wire simulation, not a sign-off view): the flow is not timing-driven, OpenROAD links the
macro from its LEF alone (ORD-2011, in KNOWN) and no STA is run on the block.
"""
import json
import os
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.macro import netlist as N
from pilar.signoff.tools import BUILD, FLOWS, ROOT, LIBERTY_NAMES, openroad_cmd, pdk, run, write_json

TOP = "pilar_macro_top"
INST = "u_regs"                     # the macro's instance in blocks/pilar_macro_top.v
MB = BUILD / "macro"
W = MB / "inblock"
FLOW = FLOWS / "macro_block"
RTL = ROOT / "blocks" / f"{TOP}.v"
MACRO_LEF = MB / f"{N.TOP}.lef"
MACRO_GDS = MB / f"{N.TOP}.gds"
CELL_LEF = BUILD / "views" / "pilar.lef"
LIB_GDS = BUILD / "gds" / "pilar.gds"
LIB_TT = ROOT / "lib" / f"{LIBERTY_NAMES['tt']}.lib"
OUT = MB / "in_block.json"

# Floorplan (um). The core's corner where flows/block has it, the core on the 0.46 x 2.72 grid
# (239 sites, 28 rows); the macro's origin on a multiple of 15.64 um (least common multiple of
# the kit's track pitches 0.34, 0.46, 0.68, 0.92: its pins and wires keep the tracks they were
# routed on); rows cut under the macro and HALO around it leave 6 rows below it and 4 above.
DIE = "0 0 129.26 97.92"
CORE = "9.66 10.88 119.60 87.04"
MACRO_AT = "15.64 31.28"
HALO = 3.0
ITERATIONS = 20                     # detailed-route iterations at most (a count, never seconds)

# OpenROAD warnings that this flow meets and why they are accepted; any other fails the run.
KNOWN = {
    "ORD-2011": "the macro has no Liberty (see the module doc): linked from its LEF alone",
    "DRT-0349": "the kit's tech LEF (LEF58_ENCLOSURE without CUTCLASS), as in flows/block",
    "GRT-0008": "read_guides (route.tcl reads the global route's guides), as in flows/block",
}
WARN = re.compile(r"\[(WARNING|ERROR) ([A-Z]+-\d+)\]")


def need(*paths):
    gone = [str(p) for p in paths if not Path(p).is_file()]
    if gone:
        raise SystemExit(f"pilar.macro.inblock: missing input: {', '.join(gone)}")


def cpu():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def env():
    return {"TECH_LEF": str(pdk() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"),
            "CELL_LEF": str(CELL_LEF.resolve()), "MACRO_LEF": str(MACRO_LEF.resolve()),
            "LIB": str(LIB_TT), "NETLIST": str(RTL), "TOP": TOP, "MACRO": N.TOP,
            "MACRO_INST": INST, "OUT": str(W.resolve()), "FLOW": str(FLOW), "DIE": DIE,
            "CORE": CORE, "MACRO_AT": MACRO_AT, "HALO": str(HALO), "ITERATIONS": str(ITERATIONS),
            "TMPDIR": "/tmp"}


class Steps:
    """Wall and CPU seconds (this process and the tools it ran) of each step."""

    def __init__(self):
        self.t0 = time.time()
        self.out = {}

    def run(self, name, fn, *args):
        t, c = time.time(), cpu()
        res = fn(*args)
        self.out[name] = {"seconds": round(time.time() - t, 1), "cpu_seconds": round(cpu() - c, 1)}
        return res


# ---- the flow --------------------------------------------------------------------------------
def openroad(script, log):
    run(openroad_cmd(FLOW / script), W, log, env=env())
    return (W / log).read_text(errors="replace")


def lef_warnings(log):
    """OpenROAD's warning and error lines while reading the macro LEF (pnr.tcl prints a marker
    before and after), and the number of cells that read created."""
    m = re.search(r"^==== read macro LEF .*?$(.*?)^==== macro LEF read$", log, re.M | re.S)
    if not m:
        raise RuntimeError(f"{W / 'pnr.log'}: no macro LEF read markers (pnr.tcl stopped before?)")
    lines = m.group(1).splitlines()
    made = re.search(rf"{re.escape(MACRO_LEF.name)}, created (\d+) library cells", m.group(1))
    return [l for l in lines if WARN.search(l)], int(made.group(1)) if made else 0


def pnr():
    return openroad("pnr.tcl", "pnr.log")


def route():
    log = openroad("route.tcl", "route.log")
    drvs = re.search(r"^ROUTE_DRVS (\d+)", log, re.M)
    if not drvs:
        raise RuntimeError(f"{W / 'route.log'}: no ROUTE_DRVS line")
    iters = [int(k) for k in re.findall(r"Start (\d+)\w* optimization iteration", log)]
    return log, int(drvs.group(1)), (max(iters) + 1 if iters else 0)


def merge():
    out = W / f"{TOP}.gds"
    e = env()
    run([sys.executable, str(FLOW / "merge.py"), str(W.resolve() / f"{TOP}.def"), e["TECH_LEF"],
         e["CELL_LEF"], e["MACRO_LEF"], str(LIB_GDS.resolve()), str(MACRO_GDS.resolve()), N.TOP,
         str(pdk() / "libs.tech/klayout/tech/sky130A.map"), TOP, str(out.resolve())], W, "merge.log")
    return out


def drc(gds):
    """Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) on the merged GDS."""
    from pilar.signoff import drc as D
    work = W / "drc"
    work.mkdir(parents=True, exist_ok=True)
    local = work / gds.name              # the deck writes its report beside its input
    tmp = local.with_name(local.name + ".tmp")
    tmp.write_bytes(gds.read_bytes())
    os.replace(tmp, local)
    return D.check(local, TOP, work)


def lvs(gds):
    """netgen: the Magic extraction of the merged GDS against OpenROAD's powered netlist read
    with the macro's structural netlist (power pins) and our cells' schematics; taps and fills
    (no devices) ignored on both sides."""
    from pilar.signoff.extract import extract
    from pilar.signoff.lvs import setup_ignoring_empty_cells
    work = W / "lvs"
    work.mkdir(parents=True, exist_ok=True)
    layout = extract(gds, TOP, work, "block")
    macro_v = work / f"{N.TOP}.pwr.v"
    macro_v.write_text(N.verilog(power=True))
    cells = work / "cells.spice"
    cells.write_text("".join(c.schematic.read_text() + "\n" for c in C.CELLS))
    setup = setup_ignoring_empty_cells(work / "setup.tcl")
    report = work / "netgen.txt"
    report.unlink(missing_ok=True)
    (work / "lvs.tcl").write_text(
        f"set c1 [readnet spice {layout.resolve()}]\n"
        f"set c2 [readnet spice {cells.resolve()}]\n"
        f"readnet verilog {macro_v.resolve()} $c2\n"
        f"readnet verilog {(W / f'{TOP}.pwr.v').resolve()} $c2\n"
        f'lvs "$c1 {TOP}" "$c2 {TOP}" {setup.resolve()} {report.name} -json\n')
    run(["netgen", "-batch", "source", "lvs.tcl"], work, "netgen.log")
    text = report.read_text(errors="replace")
    final = re.findall(r"Final result: (.*)", text)
    match = bool(final) and final[-1].strip().startswith("Circuits match uniquely")
    # netgen compares hierarchically: one summary per circuit (each cell, the macro, the top)
    circuits = {}
    for chunk in text.split("Subcircuit summary:")[1:]:
        name = re.search(r"Circuit 1: (\S+)", chunk)
        verdict = re.search(r"^(Netlists [^\n]*|[^\n]*do not match[^\n]*)$", chunk, re.M)
        if name:
            circuits[name.group(1)] = verdict.group(1).strip() if verdict else "no result"
    res = {"match": match, "property_errors": "Property errors were found" in text,
           "pin_mismatch": "failed pin matching" in text or "Mismatch in pin" in text,
           "result": final[-1].strip() if final else "no final result", "circuits": circuits,
           "reference": f"OpenROAD powered netlist, pilar/macro/netlist.py ({N.TOP}, power pins), "
                        "cells/<cell>/<cell>.spice",
           "ignored": [c.name for c in C.CELLS if c.kind in ("tap", "fill")]}
    # the macro and the top were each compared (not flattened away or left as black boxes)
    compared = all(circuits.get(k, "").startswith("Netlists match") for k in (N.TOP, TOP))
    res["macro_and_top_compared"] = compared
    res["pass"] = match and compared and not res["property_errors"] and not res["pin_mismatch"]
    return res


def strap_vias(def_file):
    """{net: n} of met4-met5 vias (the tech LEF's via5_6 family) the power grid drops inside the
    macro's outline: a chip's met5 grid landing on the macro's met4 straps."""
    text = Path(def_file).read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    x0, y0 = (float(v) * units for v in MACRO_AT.split())
    from pilar.macro import place as P
    w, h = (v * units for v in P.size_um())
    special = text.split("\nSPECIALNETS", 1)[1].split("END SPECIALNETS", 1)[0]
    out = {}
    for block in re.split(r"\n\s*- ", special)[1:]:
        net = block.split()[0]
        out[net] = sum(1 for x, y in re.findall(r"\( (-?\d+) (-?\d+) \) via5_6_\w+", block)
                       if x0 < int(x) < x0 + w and y0 < int(y) < y0 + h)
    return out


def main(out=OUT):
    need(MACRO_LEF, MACRO_GDS, CELL_LEF, LIB_GDS, LIB_TT, RTL)
    W.mkdir(parents=True, exist_ok=True)
    for stale in ("grt.odb", "grt.guide", f"{TOP}.def", f"{TOP}.pwr.v", f"{TOP}.gds"):
        (W / stale).unlink(missing_ok=True)
    steps = Steps()
    pnr_log = steps.run("pnr", pnr)
    lef_warn, lef_cells = lef_warnings(pnr_log)
    route_log, drvs, iters = steps.run("route", route)
    gds = steps.run("merge", merge)
    d = steps.run("drc", drc, gds)
    v = steps.run("lvs", lvs, gds)
    warnings = [l for log in (pnr_log, route_log) for l in log.splitlines()
                if WARN.search(l) and l not in lef_warn]
    unexpected = [l for l in warnings if WARN.search(l).group(2) not in KNOWN]
    res = {"top": TOP, "macro": N.TOP, "die": DIE, "core": CORE, "macro_at": MACRO_AT,
           "halo": HALO, "macro_lef": str(MACRO_LEF.relative_to(ROOT)),
           "lef_cells": lef_cells, "lef_warnings": lef_warn,
           "warnings": sorted(set(warnings)), "known_warnings": KNOWN,
           "unexpected_warnings": sorted(set(unexpected)),
           "route_drvs": drvs, "route_iterations": iters, "route_iterations_max": ITERATIONS,
           "macro_strap_via4": strap_vias(W / f"{TOP}.def"),
           "drc": d, "lvs": v, "steps": steps.out,
           "seconds": round(time.time() - steps.t0, 1),
           "cpu_seconds": round(sum(s["cpu_seconds"] for s in steps.out.values()), 1)}
    res["pass"] = (lef_cells == 1 and not lef_warn and not unexpected and drvs == 0
                   and d["pass"] and v["pass"]
                   and all(res["macro_strap_via4"].get(n, 0) > 0 for n in N.POWER))
    write_json(out, res)
    print(json.dumps({k: res[k] for k in ("lef_warnings", "route_drvs", "route_iterations",
                                          "seconds", "pass")}))
    print(f"drc: magic {d['magic']}, klayout {d['klayout']} ({', '.join(d['klayout_sections'])}); "
          f"lvs: {v['result']}, property errors: {v['property_errors']}")
    if not res["pass"]:
        sys.exit(f"macro in block FAILED (see {out})")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit(__doc__)
    main(*sys.argv[1:])
