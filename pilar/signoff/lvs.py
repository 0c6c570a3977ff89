"""LVS: Magic extraction of the cell against its hand-written schematic, with netgen and the
kit's setup. Pass = "Circuits match uniquely." and no property errors. A cell with no devices
(tap, fill) cannot be compared by netgen ("no elements"): there the extracted netlist must hold
no devices and exactly the schematic's ports.

  python -m pilar.signoff.lvs LIB.gds CELL OUT.json
"""
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.signoff.extract import extract, subckt
from pilar.signoff.tools import BUILD, pdk, run, write_json


def compare(layout, schematic, top, workdir):
    ports_l, dev_l = subckt(layout, top)
    ports_s, dev_s = subckt(schematic, top)
    if not dev_s:
        ok = not dev_l and sorted(ports_l) == sorted(ports_s)
        return {"match": ok, "property_errors": False,
                "result": f"no devices; layout ports {ports_l}, schematic ports {ports_s}"}
    report = Path(workdir) / "netgen.txt"
    run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {top}",
         f"{Path(schematic).resolve()} {top}",
         str(pdk() / "libs.tech/netgen/sky130A_setup.tcl"), report.name], workdir, "netgen.log")
    text = report.read_text(errors="replace")
    final = re.findall(r"Final result: (.*)", text)
    return {"match": "Circuits match uniquely." in text and "failed pin matching" not in text,
            "property_errors": "Property errors were found" in text or "property errors" in text,
            "result": final[-1] if final else "no final result"}


def setup_ignoring_empty_cells(path):
    """A netgen setup file for a block or macro: the kit's setup, then our cells without devices
    (tap, fill) ignored on both sides (netgen cannot compare a cell with no elements)."""
    lines = [f"source {pdk() / 'libs.tech/netgen/sky130A_setup.tcl'}"]
    for c in C.CELLS:
        if c.kind in ("tap", "fill"):
            lines += [f'catch {{ignore class "-circuit1 {c.name}"}}',
                      f'catch {{ignore class "-circuit2 {c.name}"}}']
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def check(gds, cell, schematic, workdir):
    t0 = time.time()
    res = compare(extract(gds, cell, workdir), schematic, cell, workdir)
    res["pass"] = res["match"] and not res["property_errors"]
    res["seconds"] = round(time.time() - t0, 1)
    return res


def main(lib, cell, out):
    c = C.get(cell)
    write_json(out, {"cell": cell, **check(lib, cell, c.schematic, BUILD / "lvs" / cell)})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
