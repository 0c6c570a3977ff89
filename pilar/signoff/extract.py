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
    return out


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
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(out).with_name(Path(out).name + ".tmp")
    shutil.copyfile(netlist, tmp)
    tmp.replace(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
