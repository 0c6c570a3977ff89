"""The block flow and its sign-off (`make block`, flows/block.mk): one verb per step, each
writing its result under build/block/ and its run time into build/block/times.json.

  python -m pilar.signoff.block synth RTL OUT.v     yosys + abc onto the tt Liberty
  python -m pilar.signoff.block pnr NETLIST          OpenROAD to global route (flows/block/pnr.tcl)
  python -m pilar.signoff.block route                detailed route, fill, DEF/Verilog (route.tcl)
  python -m pilar.signoff.block merge LIB.gds        KLayout: DEF + our cells' GDS -> block GDS
  python -m pilar.signoff.block coverage|rails|drc|lvs|sta|gls|report
  python -m pilar.signoff.block check [DIR]         exit 1 naming every failed or missing check
"""
import json
import os
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.signoff.tools import BUILD, FLOWS, LIBERTY_NAMES, ROOT, openroad_cmd, pdk, run, write_json

B = BUILD / "block"
BF = FLOWS / "block"
TOP = os.environ.get("TOP", "pilar_block")
LIB_DIR = ROOT / "lib"
TECH_LEF = pdk() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
CELL_LEF = BUILD / "views" / "pilar.lef"
PERIOD = 12.0           # ns, the latch enable g as a clock (flows/block/pilar_block.sdc)


def timed(step, seconds, **extra):
    path = B / "times.json"
    times = json.loads(path.read_text()) if path.exists() else {}
    times[step] = {"seconds": round(seconds, 1), **extra}
    write_json(path, times)


def env():
    return {"TECH_LEF": str(TECH_LEF), "CELL_LEF": str(CELL_LEF.resolve()), "TOP": TOP,
            "LIB": str(LIB_DIR / f"{LIBERTY_NAMES['tt']}.lib"), "OUT": str(B.resolve()),
            "FLOW": str(BF), "SDC": str(BF / f"{TOP}.sdc"),
            "DIE": os.environ.get("DIE", "0 0 70 70"),
            "CORE": os.environ.get("CORE", "9.66 10.88 59.80 59.84"), "TMPDIR": "/tmp",
            "RCX_RULES": os.path.join(os.environ.get("FLOW_HOME", ""), "platforms/sky130hd/rcx_patterns.rules")}


def openroad(script, log, **extra):
    run(openroad_cmd(BF / script), B, log,
        env={**env(), **extra})      # detailed route is capped by its iteration count
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^TIME (\S+) ([\d.]+)", (B / log).read_text(), re.M)}


# ---- the flow ------------------------------------------------------------------------------
def synth(rtl, out):
    t0 = time.time()
    run(["yosys", "-q", "-l", "synth.log", "-c", str(BF / "synth.tcl")], B, "synth.out",
        env={**env(), "RTL": str(Path(rtl).resolve()), "OUT": str(Path(out).resolve()),
             "STAT": str((B / "synth_stat.txt").resolve())})
    timed("synth", time.time() - t0)


def pnr(netlist):
    t0 = time.time()
    steps = openroad("pnr.tcl", "pnr.log", NETLIST=str(Path(netlist).resolve()))
    timed("pnr", time.time() - t0, steps=steps)


def route():
    t0 = time.time()
    steps = openroad("route.tcl", "route.log")
    drvs = int(re.search(r"ROUTE_DRVS (\d+)", (B / "route.log").read_text()).group(1))
    timed("route", time.time() - t0, steps=steps, drvs=drvs)
    if drvs:    # the flow goes on: DRC and LVS of the merged GDS are the sign-off
        print(f"detailed route left {drvs} violations (build/block/route_drc.rpt)")


def merge(lib):
    t0 = time.time()
    out = B / f"{TOP}.gds"
    run([sys.executable, str(BF / "merge.py"), str((B / f"{TOP}.def").resolve()), str(TECH_LEF),
         str(CELL_LEF.resolve()), str(Path(lib).resolve()),
         str(pdk() / "libs.tech/klayout/tech/sky130A.map"), TOP, str(out.resolve())], B, "merge.log")
    timed("merge", time.time() - t0)


# ---- reading the placed DEF -----------------------------------------------------------------
def read_def(path):
    """(units, rows [(name, site, x, y, orient)], components [(name, master, x, y, orient)])"""
    text = Path(path).read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [(m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)) for m in
            re.finditer(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\w+)", text, re.M)]
    comps = text.split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    insts = [(m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)) for m in
             re.finditer(r"^\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)",
                         comps, re.M)]
    return units, rows, insts


def coverage():
    """Every cell of the cell list (pilar/cells.py) is placed in the routed block at least once."""
    _, _, insts = read_def(B / f"{TOP}.def")
    count = {}
    for _, master, *_ in insts:
        count[master] = count.get(master, 0) + 1
    missing = [c.name for c in C.CELLS if c.name not in count]
    foreign = sorted(m for m in count if m not in C.BY_NAME)
    write_json(B / "coverage.json", {"cells": len(C.CELLS), "instances": len(insts), "count": count,
                                     "missing": missing, "foreign": foreign,
                                     "pass": not missing and not foreign})


def rails():
    """Every double-height instance has VGND on both outer rails, and so has the grid. A single row of SITE pilar_row
    has VGND at its bottom edge when placed N (R0) and at its top edge when FS (MX): the instance
    spanning [y, y + 2 rows] needs an N row at y and an FS row at y + 1 row."""
    units, rows, insts = read_def(B / f"{TOP}.def")
    h = round(C.ROW_H * units)
    orient = {y: o for _, site, _, y, o in rows if site == "pilar_row"}
    bad, n = [], 0
    for name, master, x, y, o in insts:
        cell = C.BY_NAME.get(master)
        if cell is None or cell.rows != 2:
            continue
        n += 1
        below, above = orient.get(y), orient.get(y + h)
        if (below, above) != ("N", "FS"):
            bad.append({"inst": name, "master": master, "y": y / units, "rows": [below, above]})
    # and the power grid's met1 rails: VGND on even row boundaries, VPWR on odd ones
    text = (B / f"{TOP}.def").read_text()
    special = text.split("\nSPECIALNETS", 1)[1].split("END SPECIALNETS", 1)[0]
    y0 = min(y for _, site, _, y, _ in rows if site == "pilar_row")
    wrong, seen = [], 0
    for block in re.split(r"\n\s*- ", special)[1:]:
        net = block.split()[0]
        for y in re.findall(r"met1 \d+ \+ SHAPE FOLLOWPIN \( -?\d+ (-?\d+) \)", block):
            seen += 1
            k, r = divmod(int(y) - y0, h)
            if r or (net == "VGND") != (k % 2 == 0):
                wrong.append({"net": net, "y": int(y) / units})
    write_json(B / "rails.json", {"double_height": n, "bad": bad, "row_h": C.ROW_H,
                                  "rails": seen, "wrong_rails": wrong,
                                  "pass": n > 0 and not bad and seen > 0 and not wrong})


# ---- sign-off on the merged GDS --------------------------------------------------------------
def drc():
    """Magic drc(full) and the kit's KLayout deck on the whole merged block (pilar.signoff.drc)."""
    import shutil
    from pilar.signoff import drc as D
    work = B / "drc"
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{TOP}.gds"       # the deck writes its report beside its input
    shutil.copyfile(B / f"{TOP}.gds", gds)
    res = D.check(gds, TOP, work)
    write_json(B / "drc.json", res)


def lvs():
    """netgen: the Magic-extracted merged GDS against OpenROAD's powered netlist, read with our
    cells' hand-written schematics."""
    from pilar.signoff.extract import extract
    from pilar.signoff.lvs import setup_ignoring_empty_cells
    t0 = time.time()
    work = B / "lvs"
    work.mkdir(parents=True, exist_ok=True)
    layout = extract(B / f"{TOP}.gds", TOP, work, "block")
    cells = work / "cells.spice"
    cells.write_text("".join(c.schematic.read_text() + "\n" for c in C.CELLS))
    setup_ignoring_empty_cells(work / "setup.tcl")
    script = work / "lvs.tcl"
    script.write_text(
        f"set c1 [readnet spice {layout.resolve()}]\n"
        f"set c2 [readnet verilog {(B / f'{TOP}.pwr.v').resolve()}]\n"
        f"readnet spice {cells.resolve()} $c2\n"
        f'lvs "$c1 {TOP}" "$c2 {TOP}" {(work / "setup.tcl").resolve()} netgen.txt -json\n')
    run(["netgen", "-batch", "source", str(script)], work, "netgen.log")
    text = (work / "netgen.txt").read_text(errors="replace")
    final = re.findall(r"Final result: (.*)", text)
    match = "Circuits match uniquely." in text.split("Subcircuit summary")[-1] \
        if "Subcircuit summary" in text else "Circuits match uniquely." in text
    top_ok = bool(final) and final[-1].strip().startswith("Circuits match uniquely")
    write_json(B / "lvs.json", {
        "match": top_ok and match, "property_errors": "Property errors were found" in text,
        "result": final[-1] if final else "no final result",
        "pin_mismatch": "failed pin matching" in text or "Mismatch in pin" in text,
        "pass": top_ok and "Property errors were found" not in text,
        "seconds": round(time.time() - t0, 1)})


def sta():
    """OpenSTA on the routed netlist with OpenROAD's SPEF, at tt and ss, one clock period."""
    out = {"period_ns": PERIOD}
    for corner in ("tt", "ss"):
        t0 = time.time()
        log = f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(BF / "sta.tcl")], B, log,
            env={"LIB": str(LIB_DIR / f"{LIBERTY_NAMES[corner]}.lib"),
                 "NETLIST": str((B / f"{TOP}.v").resolve()), "SPEF": str((B / f"{TOP}.spef").resolve()),
                 "SDC": str(BF / f"{TOP}.sdc"), "TOP": TOP})
        text = (B / log).read_text()
        slack = {k: float(v) for k, v in re.findall(r"^worst slack (max|min)\s+(-?[\d.]+)", text, re.M)}
        tns = re.search(r"^tns\s+(?:max\s+)?(-?[\d.]+)", text, re.M)
        warn = [l for l in text.splitlines() if l.startswith(("Warning", "Error"))]
        borrow = re.findall(r"^actual time borrow\s+(-?[\d.]+)", text, re.M)
        out[corner] = {"wns": slack.get("max"), "whs": slack.get("min"),
                       "tns": float(tns.group(1)) if tns else None, "warnings": warn,
                       "borrow": max(map(float, borrow)) if borrow else 0.0,
                       "seconds": round(time.time() - t0, 1)}
    out["pass"] = all(out[k]["wns"] is not None and out[k]["wns"] >= 0 and out[k]["whs"] >= 0
                      and not out[k]["warnings"] for k in ("tt", "ss"))
    write_json(B / "sta.json", out)


def gls():
    """The testbench (blocks/<top>_tb.v) on the RTL and on the routed netlist, both with
    lib/pilar.v; traces compared sample by sample (every output, twice per cycle)."""
    t0 = time.time()
    traces = {}
    for kind, design in (("rtl", ROOT / "blocks" / f"{TOP}.v"), ("gls", B / f"{TOP}.v")):
        work = B / "gls" / kind
        run(["iverilog", "-g2012", "-o", "sim.vvp", str(ROOT / "blocks" / f"{TOP}_tb.v"),
             str(design.resolve()), str(LIB_DIR / "pilar.v")], work, "iverilog.log")
        run(["vvp", "-n", "sim.vvp"], work, "vvp.log")
        traces[kind] = (work / "trace.txt").read_text().splitlines()
    res = compare_traces(traces["rtl"], traces["gls"], samples())
    write_json(B / "gls.json", {**res, "seconds": round(time.time() - t0, 1)})


def samples():
    """How many trace lines the testbench prints: two per cycle, NVEC cycles."""
    tb = (ROOT / "blocks" / f"{TOP}_tb.v").read_text()
    return 2 * int(re.search(r"parameter NVEC = (\d+);", tb).group(1))


def compare_traces(rtl, net, expected):
    """Both traces must hold every sample the bench prints, for the same cycle and phase, with
    the same values: a trace cut short or a sample missing is a failure, not a shorter compare."""
    diff = [{"sample": k, "rtl": a, "gls": b} for k, (a, b) in
            enumerate(zip(rtl + [None] * (expected - len(rtl)), net + [None] * (expected - len(net))))
            if a != b]
    unknown = sum(1 for l in rtl if re.search(r"=[01]*[xz]", l))
    return {"expected_lines": expected, "lines": len(rtl), "gls_lines": len(net),
            "cycles": len(rtl) // 2, "mismatches": len(diff), "first": diff[:5],
            "rtl_lines_with_x": unknown,
            "pass": len(rtl) == len(net) == expected > 0 and not diff}


def area():
    """Cell count, cell area and utilization of the routed block (from the DEF and the list)."""
    units, rows, insts = read_def(B / f"{TOP}.def")
    core = [float(v) for v in env()["CORE"].split()]
    core_area = (core[2] - core[0]) * (core[3] - core[1])
    phys = ("tap", "fill", "decap")
    logic = [i for i in insts if C.BY_NAME[i[1]].kind not in phys]
    taps = [i for i in insts if C.BY_NAME[i[1]].kind == "tap"]
    a_logic = sum(C.BY_NAME[i[1]].area for i in logic)
    a_tap = sum(C.BY_NAME[i[1]].area for i in taps)
    return {"instances": len(insts), "cells": len(logic), "taps": len(taps),
            "fill_decap": len(insts) - len(logic) - len(taps), "cell_area_um2": round(a_logic, 1),
            "tap_area_um2": round(a_tap, 1), "core_area_um2": round(core_area, 1),
            "utilization": round((a_logic + a_tap) / core_area, 3),
            "die": env()["DIE"], "core": env()["CORE"]}


def report():
    """reports/block.md from the results under build/block/; fails if any check failed."""
    checks = {k: result for k in ("coverage", "rails", "drc", "lvs", "sta", "gls")
              if (result := (B / f"{k}.json")).exists()}
    res = {k: json.loads(v.read_text()) for k, v in checks.items()}
    times = json.loads((B / "times.json").read_text()) if (B / "times.json").exists() else {}
    a = area()
    write_json(B / "area.json", a)
    L = ["# pilar_block: a routed block with every PILAR cell", "",
         "Generated by `make block` (pilar/signoff/block.py) from build/block/; do not edit.", "",
         "blocks/pilar_block.v: eight pilar__dnulk_1 latches and a pilar__dnul_1 parity latch "
         "(latch enable g), parity check, a 4-bit adder, C-element voters (ce2, cec, tcec, isc, "
         "iscc), the 4-bit comparator pilar__cmp4_1 on the stored nibbles and output drivers; "
         "yosys + abc onto the tt Liberty, OpenROAD "
         "(flows/block/*.tcl), KLayout merge with our cells' GDS.", "",
         "## Size", "",
         "| | |", "|---|---|",
         f"| die / core (um) | {a['die']} / {a['core']} |",
         f"| instances (all) | {a['instances']} |",
         f"| cells (logic and state) | {a['cells']} |",
         f"| tap cells | {a['taps']} |",
         f"| fill and decap cells | {a['fill_decap']} |",
         f"| cell area (um2) | {a['cell_area_um2']} (taps {a['tap_area_um2']}) |",
         f"| core area (um2) | {a['core_area_um2']} |",
         f"| utilization (cells and taps / core) | {a['utilization'] * 100:.1f}% |", ""]
    cov = res.get("coverage", {})
    if cov:
        L += ["## Cells used", "", "| cell | instances |", "|---|---|"]
        L += [f"| {c.name} | {cov['count'].get(c.name, 'MISSING')} |" for c in C.CELLS]
        L.append("")
    L += ["## Sign-off", "", "| check | result |", "|---|---|"]
    if "drc" in res:
        d = res["drc"]
        L.append(f"| DRC, merged GDS | Magic drc(full) {d['magic']}, KLayout sky130A_mr.drc "
                 f"{d['klayout']} ({', '.join(d['klayout_sections'])}) |")
    if "lvs" in res:
        L.append(f"| LVS (netgen, Magic extraction vs OpenROAD powered netlist) | {res['lvs']['result']} |")
    if "rails" in res:
        r = res["rails"]
        L.append(f"| double-height instances with VGND on both outer rails | "
                 f"{r['double_height'] - len(r['bad'])} of {r['double_height']} |")
    if "sta" in res:
        s = res["sta"]
        for k in ("tt", "ss"):
            L.append(f"| OpenSTA {k}, period {s['period_ns']} ns, OpenROAD SPEF | WNS setup "
                     f"{s[k]['wns']} ns (the worst path borrows {s[k].get('borrow')} ns of the "
                     f"latches' transparent half), hold {s[k]['whs']} ns |")
    if "gls" in res:
        g = res["gls"]
        L.append(f"| gate-level simulation vs RTL ({g['cycles']} cycles, {g['lines']} samples) | "
                 f"{g['mismatches']} mismatches |")
    if "route" in times:
        L.append(f"| detailed-route violations left by OpenROAD | {times['route'].get('drvs')} |")
    L += ["", "## Run times (s)", "", "| step | seconds |", "|---|---|"]
    for k, v in times.items():
        L.append(f"| {k} | {v['seconds']} |")
    for k in ("drc", "lvs", "gls"):
        if k in res and "seconds" in res[k]:
            L.append(f"| {k} | {res[k]['seconds']} |")
    if "sta" in res:
        L.append(f"| sta (tt + ss) | {res['sta']['tt']['seconds'] + res['sta']['ss']['seconds']:.1f} |")
    L.append("")
    (ROOT / "reports" / "block.md").write_text("\n".join(L))
    check()


CHECKS = ("coverage", "rails", "drc", "lvs", "sta", "gls")


def verdict(folder):
    """The checks of a block run (result JSONs in `folder`) that failed or have no result, and
    the detailed route's violations: {check: why}."""
    folder = Path(folder)
    failed = {}
    for k in CHECKS:
        path = folder / f"{k}.json"
        if not path.exists():
            failed[k] = f"no result {path}"
        elif json.loads(path.read_text()).get("pass") is not True:
            failed[k] = "failed"
    times = folder / "times.json"
    drvs = json.loads(times.read_text()).get("route", {}).get("drvs") if times.exists() else None
    if drvs != 0:
        failed["route"] = f"detailed-route violations: {drvs}"
    return failed


def check(folder=None):
    """Exit non-zero, naming them, if any check of the block failed: the stage fails with it."""
    failed = verdict(folder or B)
    if failed:
        sys.exit("block sign-off FAILED: " + "; ".join(f"{k}: {v}" for k, v in failed.items()))
    print("block sign-off: all pass")


def main(argv):
    verbs = {"synth": synth, "pnr": pnr, "route": route, "merge": merge, "coverage": coverage,
             "rails": rails, "drc": drc, "lvs": lvs, "sta": sta, "gls": gls, "report": report,
             "check": check}
    if not argv or argv[0] not in verbs:
        sys.exit(__doc__)
    verbs[argv[0]](*argv[1:])


if __name__ == "__main__":
    main(sys.argv[1:])
