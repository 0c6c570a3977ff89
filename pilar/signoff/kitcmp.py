"""pilar__cmp4_1 beside the kit netlist that yosys + abc map the same Verilog onto
(sky130_fd_sc_hd, Liberty from $PDK_ROOT at run time; flows/cmp4_kit.tcl). Both are
Magic-extracted with parasitic capacitance (the kit cells from the kit's GDS, at run time, under
build/) and driven by the same sources in one ngspice deck per corner, 5 fF on every output,
50 ps input edges (0-100%).

Arcs: every input pin toggled (rise, then fall) under the side settings of stimulus(); every
output edge that follows is one arc sample, delay 50% to 50%, output
transition 20% to 80%. The kit netlist has no wire load between its cells (cell-level
extraction only), which favours it slightly.

  python -m pilar.signoff.kitcmp PEX.spice OUT.json [corner ...]
                            (PEX.spice: pilar__cmp4_1 as the pex stage extracted it)
"""
import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from pilar import cells as C
from pilar.signoff.extract import extract, subckt
from pilar.signoff.sim import CORNERS, EDGE, LOAD
from pilar.signoff import tools
from pilar.signoff.tools import BUILD, NGSPICE_ENV, ROOT, models, pdk, run, run_folder, write_json

OURS = "pilar__cmp4_1"
KIT_LIB = "libs.ref/sky130_fd_sc_hd"
STEP = 1.5e-9           # one input edge every STEP: every output settles within it (as sim.py)
WORK = BUILD / "kitcmp"


def kit_map(workdir):
    """yosys + abc: the mapped netlist and its statistics (cell count, area from the Liberty)."""
    lib = pdk() / KIT_LIB / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    out = Path(workdir) / "kit_cmp4.v"
    run(["yosys", "-q", "-c", str(ROOT / "flows/cmp4_kit.tcl")], ROOT, str(Path(workdir) / "yosys.log"),
        env={"LIB": str(lib), "OUT": str(out.resolve())})
    stat = Path(str(out) + ".stat").read_text()
    cells = {m[1]: int(m[0]) for m in re.findall(r"^\s+(\d+)\s+[\d.]+\s+(sky130_fd_sc_hd__\w+)", stat, re.M)}
    area = float(re.search(r"Chip area for module .*?: ([\d.]+)", stat).group(1))
    insts = []
    for typ, name, body in re.findall(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", out.read_text(), re.S):
        insts.append((typ, name, dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))))
    return {"cells": cells, "count": sum(cells.values()), "area_um2": area}, insts


def kit_cells(types, workdir):
    """Extract each kit cell that the mapped netlist uses (kit GDS, read at run time)."""
    src = pdk() / KIT_LIB / "gds/sky130_fd_sc_hd.gds"
    ly = kdb.Layout()
    ly.read(str(src))
    out = {}
    for t in sorted(types):
        d = Path(workdir) / t
        d.mkdir(parents=True, exist_ok=True)
        opts = kdb.SaveLayoutOptions()
        opts.select_cell(ly.cell(t).cell_index())
        ly.write(str(d / "kit.gds"), opts)
        out[t] = extract(d / "kit.gds", t, d, "pex")
    return out


def kit_subckt(insts, netlists):
    """The mapped netlist as one SPICE subcircuit (ports by name, as Magic orders them)."""
    cell = C.get(OURS)
    lines = [f".subckt kit_cmp4 {' '.join(cell.inputs + cell.outputs)} VPWR VGND"]
    for typ, name, conn in insts:
        ports, _ = subckt(netlists[typ], typ)
        nets = {**conn, "VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
        nets = {p: re.sub(r"\W", "_", n.strip().replace("\\", "")) for p, n in nets.items()}
        missing = [p for p in ports if p not in nets]
        if missing:
            raise RuntimeError(f"{typ} {name}: no connection for port(s) {missing}")
        lines.append(f"X{name.strip('_')} {' '.join(nets[p] for p in ports)} {typ}")
    return "\n".join(lines + [".ends"]) + "\n"


def stimulus(inputs):
    """Input steps: each pin (A_i or B_i) toggled up and down under side settings that make the
    outputs depend on it: the other pin of its bit 0 or 1, the higher bits equal (all 1),
    the lower bits equal (all 1), A lower or A higher. (Every setting of the seven others would be
    128 per pin: too long a transient for one ngspice run.)"""
    seq = []
    for pin in inputs:
        i, other = int(pin[1:]), ("B" if pin[0] == "A" else "A") + pin[1:]
        lows = ("eq", "lt", "gt") if i else ("eq",)
        for q, u, low in itertools.product((0, 1), (1,), lows):
            base = {other: q, pin: 0}
            for j in range(i + 1, 4):
                base[f"A{j}"] = base[f"B{j}"] = u
            for j in range(i):
                a, b = {"eq": (u, u), "lt": (0, 1), "gt": (1, 0)}[low]
                base[f"A{j}"], base[f"B{j}"] = a, b
            seq += [dict(base), {**base, pin: 1}, dict(base)]
    return seq


def deck(corner, ours_net, kit_text, seq, workdir):
    lib, vdd, temp = CORNERS[corner]
    cell = C.get(OURS)
    lines = [f"* {OURS} vs kit netlist at {corner}", models(lib),
             f".include {Path(ours_net).resolve()}", f".include {(WORK / 'kit_cells.spice').resolve()}", kit_text,
             f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    for i in cell.inputs:
        pts, level = [f"0 {seq[0][i] * vdd}"], seq[0][i]
        for k, v in enumerate(seq[1:], 1):
            if v[i] != level:
                t = k * STEP
                pts += [f"{t:.4e} {level * vdd}", f"{t + EDGE:.4e} {v[i] * vdd}"]
                level = v[i]
        lines.append(f"V_{i} {i.lower()} 0 PWL({' '.join(pts)})")
    ports, _ = subckt(ours_net, OURS)
    nets = {**{p: p.lower() for p in cell.inputs}, "VPWR": "vdd", "VGND": "0",
            **{o: f"o_{o.lower()}" for o in cell.outputs}}
    lines.append(f"Xours {' '.join(nets[p] for p in ports)} {OURS}")
    lines.append(f"Xkit {' '.join(p.lower() for p in cell.inputs)} {' '.join(f'k_{o.lower()}' for o in cell.outputs)} vdd 0 kit_cmp4")
    for o in cell.outputs:
        lines += [f"Clo_{o} o_{o.lower()} 0 {LOAD}", f"Clk_{o} k_{o.lower()} 0 {LOAD}"]
    cols = " ".join(f"v({n})" for n in [cell.inputs[0].lower()] + [f"o_{o.lower()}" for o in cell.outputs]
                    + [f"k_{o.lower()}" for o in cell.outputs])
    lines += [".options savecurrents=0", ".control", f"tran 5p {len(seq) * STEP:.4e}",
              f"wrdata {corner}.dat {cols}", ".endc", ".end"]
    workdir = Path(workdir)
    tools.spiceinit(workdir)
    (workdir / f"{corner}.cir").write_text("\n".join(lines) + "\n")
    run(["ngspice", "-b", f"{corner}.cir"], workdir, f"{corner}.log", env=NGSPICE_ENV)
    return Path(workdir) / f"{corner}.dat", vdd


def crossing(t, v, level, t0, t1, rising):
    """First time in [t0, t1] where v crosses level in the given direction (linear)."""
    for k in range(1, len(t)):
        if t[k] < t0:
            continue
        if t[k] > t1:
            break
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    return None


def arcs(datfile, vdd, seq):
    """Per (netlist, input, output, edge of output): worst delay and transition over all
    samples, and the side inputs of the worst delay."""
    cell = C.get(OURS)
    rows = [list(map(float, l.split())) for l in Path(datfile).read_text().split("\n") if l.strip()]
    t = [r[0] for r in rows]
    # wrdata writes time/value pairs per vector: columns 1, 3, 5, ...
    outs = {}
    names = ["ours_" + o for o in cell.outputs] + ["kit_" + o for o in cell.outputs]
    for j, n in enumerate(names):
        outs[n] = [r[2 * (j + 1) + 1] for r in rows]
    res = {}
    for k in range(1, len(seq)):
        changed = [p for p in cell.inputs if seq[k][p] != seq[k - 1][p]]
        if len(changed) != 1:          # a new setting of the side inputs, not an arc
            continue
        pin = changed[0]
        tin = k * STEP + EDGE / 2
        for n, v in outs.items():
            who, o = n.split("_", 1)
            before, after = v[_idx(t, k * STEP - 0.02e-9)], v[_idx(t, (k + 1) * STEP - 0.02e-9)]
            if (before > vdd / 2) == (after > vdd / 2):
                continue
            rising = after > before
            t50 = crossing(t, v, vdd / 2, k * STEP, (k + 1) * STEP, rising)
            t20 = crossing(t, v, 0.2 * vdd, k * STEP, (k + 1) * STEP, rising)
            t80 = crossing(t, v, 0.8 * vdd, k * STEP, (k + 1) * STEP, rising)
            if None in (t50, t20, t80):
                continue
            key = (who, pin, o, "rise" if rising else "fall")
            d, tr = (t50 - tin) * 1e12, abs(t80 - t20) * 1e12
            cur = res.get(key)
            if cur is None or d > cur["delay_ps"]:
                res[key] = {"delay_ps": round(d, 1), "transition_ps": round(tr, 1), "at": seq[k]}
    return res


def _idx(t, x):
    lo, hi = 0, len(t) - 1
    while lo < hi:
        m = (lo + hi) // 2
        if t[m] < x:
            lo = m + 1
        else:
            hi = m
    return lo


def summary(res):
    out = {}
    for who in ("ours", "kit"):
        mine = {k: v for k, v in res.items() if k[0] == who}
        worst = max(mine.items(), key=lambda kv: kv[1]["delay_ps"])
        out[who] = {"worst_delay_ps": worst[1]["delay_ps"], "worst_arc": "/".join(worst[0][1:]),
                    "worst_at": worst[1]["at"], "arcs": {"/".join(k[1:]): v["delay_ps"] for k, v in mine.items()}}
        ratios = {}
        for (w, pin, o, edge), v in mine.items():
            if edge != "rise" or (w, pin, o, "fall") not in mine:
                continue
            f = mine[(w, pin, o, "fall")]
            ratios[f"{pin}/{o}"] = {"delay_rise_over_fall": round(v["delay_ps"] / f["delay_ps"], 2),
                                    "transition_rise_over_fall": round(v["transition_ps"] / f["transition_ps"], 2),
                                    "delay_ps": (v["delay_ps"], f["delay_ps"]),
                                    "transition_ps": (v["transition_ps"], f["transition_ps"])}
        out[who]["ratios"] = ratios
    return out


def main(ours, out, corners=("tt", "ss")):
    t0 = time.time()
    WORK.mkdir(parents=True, exist_ok=True)
    if not Path(ours).exists():
        sys.exit(f"no extracted netlist {ours}: run make pex first")
    stats, insts = kit_map(WORK)
    nets = kit_cells({typ for typ, _, _ in insts}, WORK)
    (WORK / "kit_cells.spice").write_text("".join(f".include {Path(n).resolve()}\n" for n in nets.values()))
    seq = stimulus(C.get(OURS).inputs)
    result = {"kit_map": stats, "ours_area_um2": C.get(OURS).area, "ours_tracks": C.get(OURS).tracks,
              "load_F": LOAD, "edge_s": EDGE, "samples": len(seq) - 1}
    kit = kit_subckt(insts, nets)
    # one ngspice process per corner, side by side (each is one long transient)
    with ThreadPoolExecutor(len(corners)) as pool:
        runs = {corner: pool.submit(deck, corner, ours, kit, seq, run_folder("kitcmp", corner))
                for corner in corners}
    for corner, r in runs.items():
        dat, vdd = r.result()
        result[corner] = summary(arcs(dat, vdd, seq))
    result["seconds"] = round(time.time() - t0, 1)
    write_json(out, result)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], tuple(sys.argv[3:]) or ("tt", "ss"))
