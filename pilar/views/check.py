"""Checks of the generated views (build/views/), each writing a JSON result for the tests.

  interp default|SEED|random OUT.json
                               for every cell with arcs and every seed (default: INTERP_SEEDS),
                               one arc, corner and table point between
                               index points (drawn from the seed, printed) re-simulated in ngspice on
                               the extracted netlist; delay and transition must be within
                               INTERP_TOL of the Liberty's bilinear interpolation
  sweep OUT.json               every arc at every load midpoint of the top slew interval at ff,
                               for SWEEP_CELLS: the known weak region of the interpolation
  sta OUT.json                 OpenSTA reads each Liberty (no warning allowed) and reports a path
                               through every cell with arcs in a netlist that uses every cell
  openroad OUT.json            OpenROAD reads the kit's tech LEF, lib/pilar.lef and the tt Liberty
                               with no warning and creates every cell
  yosys OUT.json               yosys maps a small design onto the tt Liberty with abc

  python -m pilar.views.check interp|sta|openroad|yosys ...
"""
import json
import random
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pilar import cells as C
from pilar.signoff.tools import BUILD, run, run_folder, write_json
from pilar.views import char as CH

VIEWS = BUILD / "views"
INTERP_TOL = 0.10
INTERP_SEEDS = (12, 13, 14)    # the draw of `make views` unless SEED= is given: every run the same
# where a sweep of every midpoint of these cells at all corners found points above INTERP_TOL:
# ff, the top slew interval (0.7-1.5 ns), rising input into falling output
SWEEP_CELLS = ("pilar__inv_1", "pilar__inv_2", "pilar__nand2_1", "pilar__buf_2")
SWEEP_CORNER = "ff"
NEAR_ZERO = 0.10     # |delay| below this fraction of the transition: error relative to the transition


def lib_path(corner):
    return VIEWS / f"{CH.CORNERS[corner][3]}.lib"


# ---- a small Liberty reader (groups, simple and complex attributes) ----------------------------
def parse_liberty(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def group():
        nonlocal pos
        node = {"attrs": {}, "groups": []}
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                node["attrs"][name] = toks[pos + 1].strip('"')
                pos += 3 if toks[pos + 2] == ";" else 2
            elif toks[pos] == "(":
                args = []
                pos += 1
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = group()
                    pos += 1
                    node["groups"].append((name, args, sub))
                else:
                    node["attrs"].setdefault(name, []).append(args)
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
            else:
                raise ValueError(f"Liberty syntax near token {pos}: {toks[pos - 1:pos + 3]}")
        return node

    root = group()
    return root["groups"][0]


def values(g):
    return [[float(x) for x in row.split(",")] for row in g["attrs"]["values"][0]]


def timing_tables(lib, cell):
    """{(pin, output, table name): 7x7 values} of the combinational/edge arcs of a cell."""
    _, _, libg = lib
    out = {}
    for name, args, g in libg["groups"]:
        if name != "cell" or args[0] != cell:
            continue
        for pn, pargs, pg in g["groups"]:
            if pn != "pin":
                continue
            for tn, _, tg in pg["groups"]:
                if tn != "timing" or "constraint" in "".join(x[0] for x in tg["groups"]):
                    continue
                for kind, _, vg in tg["groups"]:
                    out[(tg["attrs"]["related_pin"], pargs[0], kind)] = values(vg)
    return out


def bilinear(xs, ys, table, x, y):
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - fx) * (1 - fy) * table[i][j] + fx * (1 - fy) * table[i + 1][j]
            + (1 - fx) * fy * table[i][j + 1] + fx * fy * table[i + 1][j + 1])


def between(i, j):
    """The (slew ns, load pF) point between index points i, i+1 and j, j+1 (geometric means)."""
    return (round((CH.SLEWS[i] * CH.SLEWS[i + 1]) ** 0.5, 5),
            round((CH.LOADS[j] * CH.LOADS[j + 1]) ** 0.5, 6))


def resimulate(c, corner, arc, i, j, work, settle="char"):
    """ngspice on the extracted netlist at the point between index points (i, j) of one arc:
    {"delay": s, "transition": s, ...}. settle="char": the characterization's settle time (the
    longer of the two neighbouring slews'), so the arc sees the same timeline as in char; None:
    the characterizer's own doubling search (where `make char` has not run)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    nxt = CH.step_fn(c, CH.behaviour(c, work))
    arclist = CH.arcs(c, nxt)
    slew, load = between(i, j)
    netlist = BUILD / "signoff" / c.name / "pex.spice"
    # the whole timeline, as characterized: a stacked cell's delay depends on the charge its
    # internal nodes were left with, i.e. on the steps before the arc (settle time: the longer
    # of the two neighbouring slews')
    if settle == "char":
        s = json.loads((BUILD / "signoff" / c.name / f"char_{corner}.json").read_text())["settle_ns"]
        settle = max(s[i], s[i + 1]) * 1e-9
    m, _ = CH.measure_arcs(c, netlist, corner, work, [slew], [load], nxt, arclist,
                           f"interp_{corner}", settle and [settle])
    return m[(0, 0)][arclist.index(arc)]


def compare(got, tables, arc, slew, load):
    """Simulated delay and transition of an arc against the bilinear interpolation of the
    Liberty tables {(pin, output, table name): values} at (slew, load)."""
    pin, o, iedge, oedge = arc[:4]
    pre = "rise" if oedge else "fall"
    res = {"arc": f"{pin}->{o} in {'rise' if iedge else 'fall'}, out {pre}",
           "slew_ns": slew, "load_pF": load}
    want = {key: bilinear(CH.SLEWS, CH.LOADS, tables[(pin, o, tname)], slew, load)
            for key, tname in (("delay", f"cell_{pre}"), ("transition", f"{pre}_transition"))}
    for key in ("delay", "transition"):
        # A delay within a tenth of the output's transition of zero (a slow input edge into a
        # fast output: the output crosses 50% about when the input does) has no meaningful
        # relative error: it is compared as a fraction of that transition instead.
        near_zero = key == "delay" and abs(want["delay"]) < NEAR_ZERO * want["transition"]
        scale = want["transition"] if near_zero else abs(want[key])
        res[key] = {"spice": round(got[key], 6), "liberty": round(want[key], 6),
                    "error": round(abs(got[key] - want[key]) / scale, 4),
                    "relative_to": "transition (delay near zero)" if near_zero else key}
    res["pass"] = all(res[k]["error"] <= INTERP_TOL for k in ("delay", "transition"))
    return res


def draw(seed, c, work):
    """The point one seed draws for one cell: (corner, arc, slew interval i, load interval j),
    the same on every run (random.Random seeded with the seed and the cell's name)."""
    rng = random.Random(f"{seed}:{c.name}")
    corner = rng.choice(sorted(CH.CORNERS))
    arc = rng.choice(CH.arcs(c, CH.step_fn(c, CH.behaviour(c, work))))
    return corner, arc, rng.randrange(len(CH.SLEWS) - 1), rng.randrange(len(CH.LOADS) - 1)


def interp_one(seed, c, libs):
    work = run_folder("views", "interp", seed, c.name)
    corner, arc, i, j = draw(seed, c, work)
    slew, load = between(i, j)
    got = resimulate(c, corner, arc, i, j, work)
    return {"seed": seed, "cell": c.name, "corner": corner,
            **compare(got, timing_tables(libs[corner], c.name), arc, slew, load)}


def seeds_of(arg):
    """The draw's seeds: "default" the repository's INTERP_SEEDS, "random" one new seed, else
    the one seed given."""
    if arg == "default":
        return list(INTERP_SEEDS)
    return [random.SystemRandom().randrange(1 << 30) if arg == "random" else int(arg)]


def interp(arg, out):
    seeds = seeds_of(arg)
    print(f"interpolation check: seeds {' '.join(map(str, seeds))} (SEED=n draws from seed n, "
          f"SEED=random from a new one)", flush=True)
    t0 = time.time()
    libs = {k: parse_liberty(lib_path(k).read_text()) for k in CH.CORNERS}
    cells = [c for c in C.CELLS if c.kind in ("logic", "state")]
    jobs = [(seed, c) for seed in seeds for c in cells]
    with ThreadPoolExecutor(max_workers=2) as ex:
        points = list(ex.map(lambda job: interp_one(*job, libs), jobs))
    for r in points:
        print(f"  {r['seed']:<4} {r['cell']:16} {r['corner']} {r['arc']:28} slew {r['slew_ns']} "
              f"load {r['load_pF']}: delay err {r['delay']['error']:.1%}, "
              f"transition err {r['transition']['error']:.1%}")
    write_json(out, {"seeds": seeds, "tolerance": INTERP_TOL, "points": points,
                     "pass": all(r["pass"] for r in points), "seconds": round(time.time() - t0, 1)})


def sweep(out):
    """Every arc of SWEEP_CELLS at every load midpoint of the top slew interval at SWEEP_CORNER,
    one ngspice run per cell (the loads are copies in one deck)."""
    t0 = time.time()
    lib = parse_liberty(lib_path(SWEEP_CORNER).read_text())
    i = len(CH.SLEWS) - 2
    points = []
    for name in SWEEP_CELLS:
        c = C.get(name)
        work = run_folder("views", "sweep", name)
        nxt = CH.step_fn(c, CH.behaviour(c, work))
        arclist = CH.arcs(c, nxt)
        mids = [between(i, j) for j in range(len(CH.LOADS) - 1)]
        s = json.loads((BUILD / "signoff" / name / f"char_{SWEEP_CORNER}.json").read_text())["settle_ns"]
        m, _ = CH.measure_arcs(c, BUILD / "signoff" / name / "pex.spice", SWEEP_CORNER, work,
                               [mids[0][0]], [load for _, load in mids], nxt, arclist,
                               f"sweep_{SWEEP_CORNER}", [max(s[i], s[i + 1]) * 1e-9])
        tables = timing_tables(lib, name)
        for j, (slew, load) in enumerate(mids):
            for k, arc in enumerate(arclist):
                points.append({"cell": name, **compare(m[(0, j)][k], tables, arc, slew, load)})
    bad = [p for p in points if not p["pass"]]
    worst = max(max(p["delay"]["error"], p["transition"]["error"]) for p in points)
    for p in bad:
        print(f"  {p['cell']:16} {p['arc']:28} slew {p['slew_ns']} load {p['load_pF']}: delay err "
              f"{p['delay']['error']:.1%}, transition err {p['transition']['error']:.1%}")
    write_json(out, {"corner": SWEEP_CORNER, "slew_interval": [CH.SLEWS[i], CH.SLEWS[i + 1]],
                     "tolerance": INTERP_TOL, "points": points, "failing": len(bad),
                     "worst_error": worst, "pass": not bad, "seconds": round(time.time() - t0, 1)})


# ---- OpenSTA ------------------------------------------------------------------------------------
def sta_netlist():
    """A chain through every cell with arcs: each cell's data inputs take the previous net, a
    D latch's clock the port clk; conb drives two outputs; tap/fill/decap are placed unconnected.
    Returns (verilog text, [(instance, output pin)] to report through)."""
    lines, through, net, k = [], [], "din", 0
    wires = []
    for c in C.CELLS:
        inst = f"u{k}_{c.name.split('__')[1]}"
        k += 1
        if c.kind in ("tap", "fill", "decap"):
            lines.append(f"  {c.name} {inst} ();")
            continue
        if c.kind == "tie":
            lines.append(f"  {c.name} {inst} (" + ", ".join(f".{o}({o.lower()})" for o in c.outputs) + ");")
            continue
        out = f"n{k}"
        wires.append(out)
        clock = None
        if c.kind == "state":       # a D latch (found from its model) is clocked by clk
            model = CH.latch_model(c, CH.step_fn(c, CH.behaviour(c, VIEWS / "sta" / c.name)))
            clock = model[1] if model[0] == "dlatch" else None
        conn = [f".{p}({'clk' if p == clock else net})" for p in c.inputs]
        conn.append(f".{c.outputs[0]}({out})")
        lines.append(f"  {c.name} {inst} ({', '.join(conn)});")
        through.append((inst, c.outputs[0]))
        net = out
    tie = next(c for c in C.CELLS if c.kind == "tie")
    ports = ["input din", "input clk", *(f"output {o.lower()}" for o in tie.outputs), "output dout"]
    text = "\n".join([f"module top ({', '.join(p.split()[1] for p in ports)});",
                      *(f"  {p};" for p in ports), *(f"  wire {w};" for w in wires), *lines,
                      f"  assign dout = {net};", "endmodule"]) + "\n"
    return text, through


def sta(out):
    work = VIEWS / "sta"
    work.mkdir(parents=True, exist_ok=True)
    res = {"libs": {}}
    for corner in CH.CORNERS:
        (work / f"read_{corner}.tcl").write_text(f"read_liberty {lib_path(corner).resolve()}\nexit\n")
        run(["sta", "-no_init", "-exit", f"read_{corner}.tcl"], work, f"read_{corner}.log")
        log = (work / f"read_{corner}.log").read_text()
        res["libs"][corner] = [l for l in log.splitlines() if re.search(r"warning|error", l, re.I)]
    text, through = sta_netlist()
    (work / "top.v").write_text(text)
    tcl = [f"read_liberty {lib_path('tt').resolve()}", "read_verilog top.v", "link_design top",
           "create_clock -name clk -period 20 [get_ports clk]",
           "set_input_delay 0 -clock clk [get_ports din]",
           "set_output_delay 0 -clock clk [all_outputs]", "set_load 0.005 [all_outputs]"]
    for inst, pin in through:
        tcl += [f'puts "THROUGH {inst}"', f"report_checks -through [get_pins {inst}/{pin}] -digits 3"]
    tcl.append("exit")
    (work / "paths.tcl").write_text("\n".join(tcl) + "\n")
    run(["sta", "-no_init", "-exit", "paths.tcl"], work, "paths.log")
    log = (work / "paths.log").read_text()
    paths = {}
    for block in log.split("THROUGH ")[1:]:
        inst = block.split()[0]
        m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", block, re.M)
        paths[inst] = {"path": "Startpoint:" in block and m is not None,
                       "arrival_ns": float(m.group(1)) if m else None}
    res["paths"] = paths
    res["link_warnings"] = [l for l in log.splitlines() if re.search(r"warning|error", l, re.I)]
    res["pass"] = (not any(res["libs"].values()) and not res["link_warnings"]
                   and len(paths) == len(through) and all(p["path"] for p in paths.values()))
    write_json(out, res)


# ---- OpenROAD -----------------------------------------------------------------------------------
def openroad_reads(work, lefs, libs=()):
    """OpenROAD reads the kit's technology LEF, then `lefs` and `libs`, in `work`:
    ({LEF file name: library cells it created}, [every WARNING/ERROR line])."""
    from pilar.signoff.tools import pdk
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tlef = pdk() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    (work / "read.tcl").write_text(f"read_lef {tlef}\n"
                                   + "".join(f"read_lef {Path(l).resolve()}\n" for l in lefs)
                                   + "".join(f"read_liberty {Path(l).resolve()}\n" for l in libs)
                                   + "exit\n")
    run(["openroad", "-no_init", "-exit", "read.tcl"], work, "read.log")
    log = (work / "read.log").read_text()
    created = {Path(l).name: int(m.group(1)) if (m := re.search(
        rf"{re.escape(Path(l).name)}, created (\d+) library cells", log)) else 0 for l in lefs}
    return created, [l for l in log.splitlines() if re.search(r"\[(WARNING|ERROR)", l)]


def openroad(out):
    """OpenROAD reads the kit's technology LEF, our cell LEF and the tt Liberty without a warning."""
    created, warnings = openroad_reads(VIEWS / "openroad", [VIEWS / "pilar.lef"], [lib_path("tt")])
    cells = created["pilar.lef"]
    write_json(out, {"cells": cells, "warnings": warnings,
                     "pass": cells == len(C.CELLS) and not warnings})


# ---- yosys --------------------------------------------------------------------------------------
DESIGN = """module top (input [3:0] a, input [3:0] b, input s, output [3:0] y, output eq, output gt);
  assign y = s ? (a & ~b) : (a | b);
  assign eq = (a == b);
  assign gt = (a > b);
endmodule
"""


def yosys(out):
    """Map DESIGN with abc onto the tt Liberty, then prove the mapped netlist does what DESIGN
    does: both simulated on every input vector (equivalence())."""
    work = VIEWS / "yosys"
    work.mkdir(parents=True, exist_ok=True)
    lib = lib_path("tt").resolve()
    (work / "design.v").write_text(DESIGN)
    script = [f"read_liberty -lib {lib}", "read_verilog design.v", "synth -top top -flatten",
              f"abc -liberty {lib}", "opt_clean", f"stat -liberty {lib}",
              "select -assert-none t:$_*", "write_verilog -noattr mapped.v"]
    (work / "map.ys").write_text("\n".join(script) + "\n")
    run(["yosys", "-q", "-l", "yosys.log", "map.ys"], work, "yosys.out")
    log = (work / "yosys.log").read_text()
    cells = {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+[\d.]*\s*(\w+)\s*$", log, re.M)
             if m.group(2).startswith("pilar__")}
    if not cells:
        cells = {m.group(1): int(m.group(2)) for m in re.finditer(r"^\s+(pilar__\w+)\s+(\d+)", log, re.M)}
    res = mapped_check(work / "mapped.v", work / "equiv")
    write_json(out, {"cells": cells, **res})


def mapped_check(mapped, work):
    """A mapped netlist of DESIGN: which cells it uses, and whether it computes DESIGN."""
    text = Path(mapped).read_text()
    used = sorted(set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", text, re.M)) - {"module"})
    foreign = [u for u in used if not u.startswith("pilar__")]
    eq = equivalence(mapped, work)
    return {"used": used, "foreign": foreign, "equivalence": eq,
            "pass": bool(used) and not foreign and eq["vectors"] == eq["expected"] > 0
            and eq["mismatches"] == 0}


def equivalence(mapped, work):
    """DESIGN (renamed gold) and the mapped netlist (with the cells' Verilog models, lib's
    pilar.v as regenerated) side by side in iverilog on every input vector; every output
    compared with !== (an x or z is a mismatch)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ports = re.findall(r"(input|output)\s*(?:\[(\d+):0\])?\s*(\w+)", DESIGN)
    ins = [(n, int(w or 0) + 1) for d, w, n in ports if d == "input"]
    outs = [(n, int(w or 0) + 1) for d, w, n in ports if d == "output"]
    nin = sum(w for _, w in ins)
    decl = lambda n, w: f"[{w - 1}:0] {n}" if w > 1 else n
    tb = [DESIGN.replace("module top", "module gold"), "module equiv_tb;",
          f"  reg [{nin - 1}:0] v;", "  integer k, bad, n;",
          *(f"  wire {decl(n + '_' + t, w)};" for n, w in outs for t in ("g", "m")),
          *(f"  wire {decl(n, w)};" for n, w in ins),
          f"  assign {{{', '.join(n for n, _ in ins)}}} = v;",
          "  gold g (" + ", ".join(f".{n}({n})" for n, _ in ins) + ", "
          + ", ".join(f".{n}({n}_g)" for n, _ in outs) + ");",
          "  top m (" + ", ".join(f".{n}({n})" for n, _ in ins) + ", "
          + ", ".join(f".{n}({n}_m)" for n, _ in outs) + ");",
          "  initial begin", "    bad = 0; n = 0;",
          f"    for (k = 0; k < {1 << nin}; k = k + 1) begin",
          "      v = k; #1; n = n + 1;",
          "      if (" + " || ".join(f"({n}_g !== {n}_m)" for n, _ in outs) + ") begin",
          "        if (bad < 5) $display(\"MISMATCH %b\", v);", "        bad = bad + 1;", "      end",
          "    end",
          '    $display("VECTORS %0d MISMATCHES %0d", n, bad);', "    $finish;", "  end",
          "endmodule"]
    (work / "equiv_tb.v").write_text("\n".join(l for l in tb if l) + "\n")
    run(["iverilog", "-g2012", "-o", "equiv.vvp", "equiv_tb.v", str(Path(mapped).resolve()),
         str((VIEWS / "pilar.v").resolve())], work, "iverilog.log")
    run(["vvp", "-n", "equiv.vvp"], work, "vvp.log")
    log = (work / "vvp.log").read_text()
    m = re.search(r"VECTORS (\d+) MISMATCHES (\d+)", log)
    if not m:
        raise RuntimeError(f"the equivalence bench printed no verdict ({work / 'vvp.log'})")
    return {"expected": 1 << nin, "vectors": int(m.group(1)), "mismatches": int(m.group(2)),
            "first": re.findall(r"MISMATCH (\S+)", log)}


if __name__ == "__main__":
    a = sys.argv[1:]
    if a[:1] == ["interp"] and len(a) == 3:
        interp(a[1], a[2])
    elif a[:1] == ["sweep"] and len(a) == 2:
        sweep(a[1])
    elif a[:1] == ["sta"] and len(a) == 2:
        sta(a[1])
    elif a[:1] == ["openroad"] and len(a) == 2:
        openroad(a[1])
    elif a[:1] == ["yosys"] and len(a) == 2:
        yosys(a[1])
    else:
        sys.exit(__doc__)
