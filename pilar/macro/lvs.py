"""LVS of the tiling, cells and power only (the routed macro's LVS is pilar/macro/signoff.py):
Magic extraction of build/macro/<top>_tiled.gds against a reference in which every placed cell
is present, its power pins are on VPWR / VGND, and each of its signal pins is a net of its own.
A match shows every cell placed and extracted whole, power continuous through the rails, straps
and stacks, and no short between abutting cells; it says nothing about the signal nets (none are
drawn). Taps and fills (no devices) are left out on both sides (netgen `ignore class`).

  python -m pilar.macro.lvs GDS OUT.json
"""
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.macro import netlist as N
from pilar.macro import place as P
from pilar.macro.layout import TILED
from pilar.signoff.extract import extract
from pilar.signoff.tools import BUILD, pdk, run, write_json

W = BUILD / "macro" / "lvs"
EMPTY = ("tap", "fill")


def reference(path):
    pl, _ = P.placement()
    used = sorted({cell for _, cell, *_ in pl})
    lines = [f"* {TILED}: LVS reference of the unrouted tiling (pilar/macro/lvs.py)"]
    for c in used:
        lines.append(f".include {C.get(c).schematic}")
    lines.append(f".subckt {TILED} VPWR VGND")
    for name, cell, *_ in pl:
        c = C.get(cell)
        conn = {p: f"{name}_{p}" for p in c.inputs + c.outputs}
        conn.update(N.power_pins(cell))
        lines.append(f"X{name} {' '.join(conn[p] for p in c.pins)} {cell}")
    lines += [".ends", ""]
    Path(path).write_text("\n".join(lines))
    return [c for c in used if C.get(c).kind in EMPTY]


def main(gds, out):
    t0 = time.time()
    W.mkdir(parents=True, exist_ok=True)
    # block mode (no parasitic extraction): the same netlist, byte for byte, as the lvs mode's
    # full extraction of the tiling, in under 2 s instead of 35
    layout = extract(gds, TILED, W, "block")
    ref = W / "reference.spice"
    empty = reference(ref)
    setup = W / "setup.tcl"
    setup.write_text(f"source {pdk() / 'libs.tech/netgen/sky130A_setup.tcl'}\n"
                     + "".join(f'ignore class "-circuit1 {c}"\nignore class "-circuit2 {c}"\n' for c in empty))
    report = W / "netgen.txt"
    run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {TILED}", f"{ref.resolve()} {TILED}",
         str(setup.resolve()), report.name], W, "netgen.log")
    text = report.read_text(errors="replace")
    final = re.findall(r"Final result: (.*)", text)
    res = {"layout": TILED, "scope": "tiling only: cells, power; signal pins unconnected on both sides",
           "match": "Circuits match uniquely." in text and "failed pin matching" not in text,
           "property_errors": "Property errors were found" in text,
           "result": final[-1] if final else "no final result", "ignored": empty,
           "seconds": round(time.time() - t0, 1)}
    res["pass"] = res["match"] and not res["property_errors"]
    write_json(out, res)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
