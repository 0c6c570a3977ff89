"""Magic extraction of a GDS top cell to SPICE.

  lvs: devices and connectivity;  pex: plus every parasitic capacitance (cthresh 0)

  python -m pilar.signoff.extract pex LIB.gds CELL OUT.spice
"""
import re
import shutil
import sys
from pathlib import Path

from pilar.signoff.tools import BUILD, magic


def extract(gds, top, workdir, mode="lvs"):
    if mode not in ("lvs", "pex", "block"):
        raise ValueError(f"extraction mode is lvs, pex or block, not {mode}")
    out = Path(workdir) / f"{top}.{mode}.spice"
    magic("magic_extract.tcl", workdir, f"extract_{mode}.log", GDS=Path(gds).resolve(), TOP=top,
          OUT=out.name, MODE=mode)
    subckt(out, top)        # fails clearly if Magic did not find the cell
    out.write_text(canonical_caps(out.read_text()))
    return out


CAP = re.compile(r"^C\d+ (\S+) (\S+) (\S+)$")


def canonical_caps(text):
    """Magic writes the parasitic capacitors in an order (and numbering) that changes from run to
    run; ngspice's round-off follows the element order, so the same layout gave Liberty tables
    differing in the 4th digit. Sort them (each by its node pair, then value) and renumber, so
    one layout always gives the same netlist."""
    lines = text.split("\n")
    idx = [i for i, l in enumerate(lines) if CAP.match(l)]
    caps = sorted((tuple(sorted(m.group(1, 2))), m.group(3)) for m in (CAP.match(lines[i]) for i in idx))
    for n, (i, ((a, b), v)) in enumerate(zip(idx, caps)):
        lines[i] = f"C{n} {a} {b} {v}"
    return "\n".join(lines)


def subckt(path, name):
    """(ports, device lines) of subcircuit `name` in a SPICE file."""
    text = Path(path).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"{path} has no subcircuit {name}")
    devices = [l for l in m.group(2).splitlines() if l.strip() and l.strip()[0] not in "*."]
    return m.group(1).split(), devices


def main(mode, lib, cell, out):
    from pilar import cells as C
    C.get(cell)
    netlist = extract(lib, cell, BUILD / mode / cell, mode)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # an unchanged netlist keeps its file (and time stamp): a layout change in one cell then
    # re-characterizes that cell only, not every cell of the library GDS
    if out.exists() and out.read_bytes() == netlist.read_bytes():
        return
    tmp = out.with_name(out.name + ".tmp")
    shutil.copyfile(netlist, tmp)
    tmp.replace(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
