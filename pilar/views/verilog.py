"""lib/pilar.v: the functional model of every cell, joined from cells/<cell>/<cell>.v (the one
source: the extracted simulation of pilar/signoff/sim.py compares against the same files).
Power pins are under `ifdef USE_POWER_PINS, as the kit's models have them.

  python -m pilar.views.verilog OUT.v
"""
import re
import sys

from pilar import cells as C
from pilar.views import write_atomic

TIMESCALE = "`timescale 1ns / 1ps"


def ports(text):
    """(module name, port names in order) of a model, power pins included."""
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);", text, re.S)
    if not m:
        raise ValueError("no module header")
    body = re.sub(r"`\w+(\s+USE_POWER_PINS)?", " ", m.group(2))
    return m.group(1), re.findall(r"\b(?:input|output|inout)\s+(\w+)", body)


def model(c):
    if not c.model.exists():
        raise ValueError(f"{c.name}: no Verilog model {c.model}")
    text = c.model.read_text()
    name, pins = ports(text)
    if name != c.name or tuple(pins) != c.pins:
        raise ValueError(f"{c.model}: module {name}({', '.join(pins)}) is not the declared "
                         f"{c.name}({', '.join(c.pins)})")
    if "USE_POWER_PINS" not in text and set(c.power) & set(pins):
        raise ValueError(f"{c.model}: power pins are not under `ifdef USE_POWER_PINS")
    return "\n".join(l for l in text.strip().splitlines() if not l.startswith("`timescale"))


def verilog_text():
    parts = ["// PILAR functional models, joined from cells/<cell>/<cell>.v by pilar/views/verilog.py:",
             "// do not edit. Define USE_POWER_PINS for the powered ports.", TIMESCALE, ""]
    for c in C.CELLS:
        parts += [model(c), ""]
    return "\n".join(parts)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    write_atomic(sys.argv[1], verilog_text())
