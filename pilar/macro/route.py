"""The macro handed to OpenROAD: a fixed-placement DEF of pilar/macro/place.py's tiling, the
detailed route (flows/macro/route.tcl) and its result.

The DEF (build/macro/<top>.fixed.def): every instance FIXED at the tiling's coordinates and
orientation, a ROW per single row (N, or FS for the upper half of a word pair), the power as
special nets (the cells' met1 rails, the met4 straps and the via stacks of pilar/macro/layout.py,
as drawn), every signal net of the structural netlist (pilar/macro/netlist.py) and the I/O pins:

  - on met4 (the macro draws nothing above met4: met5 is left to a chip's power grid), each a
    0.30 x 1.00 um rectangle (PIN_W x PIN_L) at the edge, on a met4 track of the kit's grid (x = 0.46 + 0.92 k), PIN_PITCH
    tracks apart (1.84 um: a free track between two pins), inside the macro between the power
    columns, so that a router outside reaches each from above or below on its own track;
  - inputs on the bottom edge, outputs on the top edge (the latches sit at the bottom and the
    logic whose outputs leave the macro at the top);
  - order along an edge: by the x of the latches a pin's net reaches, else the mean x of its
    cells, then by the netlist's port order: each D<b> under bit b's latch column, Q0_b..Q3_b
    over it, the address, strobe and PINJ under the decode and write tree, PERR<w>, EQ and GT
    over their drivers; each pin on the free slot nearest that x (least squares, in order), so
    no pin wire runs far sideways. The DEF's <name>.pins.json and route.json list every pin
    with its x; with the placement as committed, left to right:
    bottom: D0 D1 D2 WE D3 A0 D4 A1 D5 D6 D7 PINJ
    top:    Q0_0 Q1_0 Q2_0 Q3_0 Q0_1 Q1_1 Q2_1 Q3_1 Q0_2 Q1_2 Q2_2 Q3_2 Q0_3 Q1_3 Q2_3 Q3_3
            EQ GT Q0_4 Q1_4 Q2_4 Q3_4 PERR0 PERR2 Q0_5 Q1_5 Q2_5 Q3_5 PERR1 PERR3 Q0_6 Q1_6
            Q2_6 Q3_6 Q0_7 Q1_7 Q2_7 Q3_7

  python -m pilar.macro.route def OUT.def         the fixed-placement DEF
  python -m pilar.macro.route route DEF [DIR]      OpenROAD: global and detailed route
                                                   (-> DIR/<top>.def, route.json; DIR:
                                                   build/macro)
"""
import json
import os
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.cells import ROW_H, TRACK
from pilar.macro import layout as L
from pilar.macro import netlist as N
from pilar.macro import place as P
from pilar.signoff.tools import BUILD, FLOWS, openroad_cmd, pdk, run, write_json

M = BUILD / "macro"
MF = FLOWS / "macro"
DBU = 1000
TECH_LEF = pdk() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
CELL_LEF = BUILD / "views" / "pilar.lef"
M4_OFFSET, M4_PITCH = 0.46, 0.92          # the kit's met4 tracks (flows/macro/route.tcl too)
PIN_PITCH = 2                             # met4 tracks from one pin to the next
PIN_W, PIN_L = 0.30, 1.00                 # met4 pin: min width, area 0.30 >= 0.24 um2
ROUTE_ITERATIONS = 20                     # detailed-route iterations at most (a count)
ORIENT = {"R0": "N", "MY": "FN", "MX": "FS", "R180": "S"}


def u(v):
    return int(round(v * DBU))


def centres():
    """{instance: (x, y) centre in um} of the placement."""
    pl, _ = P.placement()
    out = {}
    for name, cell, x, y, o in pl:
        c = C.get(cell)
        out[name] = ((x + c.tracks / 2) * TRACK, y + c.rows * ROW_H / 2)
    return out


def pins():
    """[(pin, direction, x_um, edge)] of the I/O pins, by the rule of the module doc."""
    width, height = P.size_um()
    cx = centres()
    xs, latch = {}, {}
    for name, cell, conn in N.instances():
        for net in conn.values():
            xs.setdefault(net, []).append(cx[name][0])
            if cell == N.LATCH:
                latch.setdefault(net, []).append(cx[name][0])
    col = P.width(P.POWER_COL) * TRACK
    lo = next(k for k in range(1000) if M4_OFFSET + M4_PITCH * k - PIN_W / 2 >= col)
    hi = max(k for k in range(1000) if M4_OFFSET + M4_PITCH * k + PIN_W / 2 <= width - col)
    out = []
    for names, direction, edge in ((N.INPUTS, "INPUT", "bottom"), (N.OUTPUTS, "OUTPUT", "top")):
        missing = [n for n in names if n not in xs]
        if missing:
            raise ValueError(f"I/O nets with no cell pin in the netlist: {missing}")
        want = {n: sum(v) / len(v) for n in names for v in [latch.get(n) or xs[n]]}
        order = sorted(names, key=lambda n: (want[n], names.index(n)))
        tracks = P.legalize([PIN_PITCH] * len(order),
                             [(want[n] - M4_OFFSET) / M4_PITCH for n in order], lo, hi + PIN_PITCH)
        out += [(n, direction, round(M4_OFFSET + M4_PITCH * t, 3), edge) for n, t in zip(order, tracks)]
    return out


def def_text():
    """The fixed-placement DEF (module doc)."""
    pl, rows, (cols, height) = P.layout()
    width = round(cols * TRACK, 3)
    W, H = u(width), u(height)
    L_ = [f"# {N.TOP}: fixed placement of pilar/macro/place.py for OpenROAD (pilar/macro/route.py)",
          "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {N.TOP} ;",
          f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {W} {H} ) ;"]
    for k, (y, o, kind) in enumerate(rows):
        L_.append(f"ROW ROW_{k} pilar_row 0 {u(y)} {'N' if o == 'R0' else 'FS'} DO {cols} BY 1 "
                  f"STEP {u(TRACK)} 0 ;")
    L_.append(f"COMPONENTS {len(pl)} ;")
    for name, cell, x, y, o in pl:
        L_.append(f"- {name} {cell} + FIXED ( {u(x * TRACK)} {u(y)} ) {ORIENT[o]} ;")
    L_.append("END COMPONENTS")
    pp = pins()
    L_.append(f"PINS {len(pp) + 2} ;")
    for name, d, x, edge in pp:
        y0, y1 = (0, u(PIN_L)) if edge == "bottom" else (-u(PIN_L), 0)
        L_.append(f"- {name} + NET {name} + DIRECTION {d} + USE SIGNAL + PORT + LAYER met4 "
                  f"( {-u(PIN_W / 2)} {y0} ) ( {u(PIN_W / 2)} {y1} ) "
                  f"+ FIXED ( {u(x)} {0 if edge == 'bottom' else H} ) N ;")
    power = L.power(width, height)
    for net, use in (("VPWR", "POWER"), ("VGND", "GROUND")):
        # the power pins: the left strap of each net
        x0, y0, x1, y1 = next(b for n, l, b in power if n == net and l == "met4")
        L_.append(f"- {net} + NET {net} + SPECIAL + DIRECTION INOUT + USE {use} + PORT + LAYER met4 "
                  f"( {u(x0)} {u(y0)} ) ( {u(x1)} {u(y1)} ) + FIXED ( 0 0 ) N ;")
    L_.append("END PINS")
    L_.append("SPECIALNETS 2 ;")
    for net, use, body in (("VPWR", "POWER", "VPB"), ("VGND", "GROUND", "VNB")):
        L_.append(f"- {net} ( * {net} ) ( * {body} ) + USE {use}")
        shapes = [(l, b) for n, b in L.rail_shapes(width) if n == net for l in ("met1",)]
        shapes += [(l, b) for n, l, b in power if n == net]
        for l, (x0, y0, x1, y1) in shapes:
            L_.append(f"  + RECT {l} ( {u(x0)} {u(y0)} ) ( {u(x1)} {u(y1)} )")
        L_.append("  ;")
    L_.append("END SPECIALNETS")
    nets = {}
    for name, cell, conn in N.instances():
        for pin, net in conn.items():
            nets.setdefault(net, []).append(f"( {name} {pin} )")
    io = set(N.INPUTS) | set(N.OUTPUTS)
    L_.append(f"NETS {len(nets)} ;")
    for net in sorted(nets):
        ends = ([f"( PIN {net} )"] if net in io else []) + nets[net]
        L_.append(f"- {net} {' '.join(ends)} + USE SIGNAL ;")
    L_.append("END NETS")
    L_.append("END DESIGN")
    return "\n".join(L_) + "\n"


def write_def(out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(def_text())
    os.replace(tmp, out)
    write_json(out.with_suffix(".pins.json"),
               [{"pin": n, "direction": d, "x": x, "edge": e, "layer": "met4"} for n, d, x, e in pins()])


def route(def_in, out=None):
    """OpenROAD (flows/macro/route.tcl) on the fixed DEF; writes <out>/<top>.def and
    <out>/route.json (out: build/macro). Bounded by the detailed router's iteration count,
    never by seconds."""
    M = Path(out) if out else BUILD / "macro"
    if not Path(def_in).is_file():
        raise SystemExit(f"no fixed-placement DEF {def_in}")
    t0, c0 = time.time(), os.times()
    log = "route.log"
    env = {"TECH_LEF": str(TECH_LEF), "CELL_LEF": str(CELL_LEF.resolve()),
           "DEF_IN": str(Path(def_in).resolve()), "OUT": str(M.resolve()), "TOP": N.TOP,
           "ITERATIONS": str(ROUTE_ITERATIONS), "TMPDIR": "/tmp"}
    run(openroad_cmd(MF / "route.tcl"), M, log, env=env)
    c1 = os.times()
    text = (M / log).read_text(errors="replace")
    m = re.search(r"^ROUTE_DRVS (\d+)", text, re.M)
    if not m:
        raise RuntimeError(f"{M / log}: no ROUTE_DRVS line (the route did not finish)")
    drvs = int(m.group(1))
    iters = re.findall(r"Start (\d+)(?:st|nd|rd|th) [\w ]*iteration", text)
    per_iter = [int(v) for v in re.findall(r"Number of violations = (\d+)", text)]
    steps = {k: float(v) for k, v in re.findall(r"^TIME (\S+) ([\d.]+)", text, re.M)}
    res = {"drvs": drvs, "iterations": len(iters) or None, "iteration_cap": ROUTE_ITERATIONS,
           "violations_per_iteration": per_iter, "seconds": round(time.time() - t0, 1),
           "cpu_seconds": round((c1.children_user + c1.children_system)
                                - (c0.children_user + c0.children_system), 1),
           "steps": steps, "layers": "met1-met4", "pass": drvs == 0}
    pin_file = Path(def_in).with_suffix(".pins.json")
    if pin_file.exists():
        res["pins"] = json.loads(pin_file.read_text())
    write_json(M / "route.json", res)
    if drvs:
        print(f"detailed route left {drvs} violations ({M / 'route_drc.rpt'})")


def main(argv):
    if argv[:1] == ["def"] and len(argv) == 2:
        write_def(argv[1])
    elif argv[:1] == ["route"] and len(argv) in (2, 3):
        route(*argv[1:])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
