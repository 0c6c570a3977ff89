"""The PILAR cell list: every cell declared once. Views, checks, tests and the Makefile loop
over CELLS; nothing globs for files.

kind:
  logic  - combinational; extracted simulation against the Verilog model on every input vector
  state  - holds state (C-elements, latches): every input combination is applied after a
           set and after a reset vector, so set, reset and hold are all covered
  tie    - constant outputs; stated test: each output within 5% of its rail under TIE_LOAD
  tap, fill, decap - no logic; stated test: no DC path VPWR-VGND (leakage < LEAK_BOUND),
           decap capacitance measured
"""
import importlib
from dataclasses import dataclass, field
from pathlib import Path

# Row height and placement grid, chosen by PILAR (pilar.tech takes them from here, so that
# reading the cell list does not load the PDKMaster technology).
ROW_H, TRACK = 2.72, 0.46

ROOT = Path(__file__).resolve().parent.parent
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    tracks: int                       # width in TRACK units
    generator: str                    # "module.function" under pilar.layout, drawing a Canvas
    inputs: tuple = ()
    outputs: tuple = ()
    rows: int = 1                     # 1: SITE pilar_row, 2: SITE pilar_dbl
    function: dict = field(default_factory=dict)   # output -> boolean expression (docs, Liberty)
    power: tuple = POWER_PINS         # the tap has no separate body pins: it ties them
    params: dict = field(default_factory=dict)     # keyword arguments of the generator
    set_reset: tuple = ()             # state cells: (set vector, reset vector) as dicts
    clocks: dict = field(default_factory=dict)     # pin -> the value that turns the cell off
    seu: bool = False                 # hardened storage: runs the SEU injection suite
    kit: tuple = ()                   # kit cells it is compared with in the logic bench
    load: float = 0.0                 # logic bench output load (F); 0: not in the bench
    part: bool = False                # a part of the latch loop: its output floats in some hold
                                      # states (the loop holds it), so it claims no retention

    def draw(self, canvas):
        module, func = self.generator.rsplit(".", 1)
        getattr(importlib.import_module(f"pilar.layout.{module}"), func)(canvas, **self.params)

    @property
    def width(self):
        return round(self.tracks * TRACK, 3)

    @property
    def height(self):
        return self.rows * ROW_H

    @property
    def area(self):
        return round(self.width * self.height, 4)

    @property
    def pins(self):
        """Port order of the schematic and the Verilog model."""
        return self.inputs + self.outputs + self.power

    @property
    def dir(self):
        return ROOT / "cells" / self.name

    @property
    def schematic(self):
        return self.dir / f"{self.name}.spice"

    @property
    def model(self):
        return self.dir / f"{self.name}.v"


CELLS = [
    Cell("pilar__tap_1", "tap", 1, "wellcells.tap", power=("VPWR", "VGND")),
    Cell("pilar__fill_1", "fill", 1, "wellcells.fill"),
    Cell("pilar__fill_2", "fill", 2, "wellcells.fill"),
    Cell("pilar__fill_4", "fill", 4, "wellcells.fill"),
    Cell("pilar__fill_8", "fill", 8, "wellcells.fill"),
    Cell("pilar__decap_4", "decap", 4, "wellcells.decap"),
    Cell("pilar__conb_1", "tie", 4, "gates.conb", outputs=("HI", "LO"),
         function={"HI": "1", "LO": "0"}),
    Cell("pilar__inv_1", "logic", 3, "gates.inv", ("A",), ("Y",), function={"Y": "!A"}),
    Cell("pilar__inv_2", "logic", 3, "gates.inv", ("A",), ("Y",),
         function={"Y": "!A"}, params={"nf": 2}),
    Cell("pilar__buf_2", "logic", 6, "gates.buf", ("A",), ("X",), function={"X": "A"}),
    Cell("pilar__nand2_1", "logic", 3, "gates.nand2", ("A", "B"), ("Y",),
         function={"Y": "!(A&B)"}),
    Cell("pilar__nor2_1", "logic", 3, "gates.nor2", ("A", "B"), ("Y",),
         function={"Y": "!(A|B)"}),
    Cell("pilar__dhbuf_1", "logic", 3, "gates.dhbuf", ("A",), ("X",), rows=2,
         function={"X": "A"}),
    # the hardened-latch family (double height, gate-matrix generator)
    Cell("pilar__isc_1", "state", 4, "latches.isc_cell", ("C", "P", "N"), ("Y",), rows=2,
         set_reset=({"C": 0, "P": 0, "N": 0}, {"C": 1, "P": 1, "N": 1}), part=True),
    Cell("pilar__iscc_1", "state", 6, "latches.iscc_cell", ("C", "P", "N", "CK", "CKN"), ("Y",),
         rows=2, clocks={"CK": 1, "CKN": 0},
         set_reset=({"C": 0, "P": 0, "N": 0, "CK": 0, "CKN": 1},
                    {"C": 1, "P": 1, "N": 1, "CK": 0, "CKN": 1}), part=True),
    Cell("pilar__ce2_1", "state", 3, "latches.ce2_cell", ("A", "B"), ("Y",), rows=2,
         set_reset=({"A": 0, "B": 0}, {"A": 1, "B": 1})),
    Cell("pilar__cec_1", "state", 5, "latches.cec_cell", ("A", "B", "CK", "CKN"), ("Y",), rows=2,
         clocks={"CK": 1, "CKN": 0},
         set_reset=({"A": 0, "B": 0, "CK": 0, "CKN": 1}, {"A": 1, "B": 1, "CK": 0, "CKN": 1})),
    Cell("pilar__tcec_1", "state", 6, "latches.tcec_cell", ("A", "B", "C", "CK", "CKN"), ("Y",),
         rows=2, clocks={"CK": 1, "CKN": 0},
         set_reset=({"A": 0, "B": 0, "C": 0, "CK": 0, "CKN": 1},
                    {"A": 1, "B": 1, "C": 1, "CK": 0, "CKN": 1})),
    Cell("pilar__dnul_1", "state", 21, "latches.dnul", ("D", "GATE"), ("Q",), rows=2,
         clocks={"GATE": 0}, set_reset=({"D": 1, "GATE": 1}, {"D": 0, "GATE": 1}), seu=True),
    Cell("pilar__dnulk_1", "state", 26, "latches.dnulk", ("D", "GATE"), ("Q",), rows=2,
         clocks={"GATE": 0}, set_reset=({"D": 1, "GATE": 1}, {"D": 0, "GATE": 1}), seu=True),
    # the XOR family (single height, gate-matrix generator), sized for equal rise and fall
    Cell("pilar__xor2_1", "logic", 10, "xors.compact_xor", ("A", "B"), ("X",), function={"X": "A^B"},
         kit=("sky130_fd_sc_hd__xor2_1",), load=5e-15),
    Cell("pilar__xor2_2", "logic", 13, "xors.nand_xor", ("A", "B"), ("X",), function={"X": "A^B"},
         params={"drive": 2}, kit=("sky130_fd_sc_hd__xor2_2",),
         load=10e-15),
    Cell("pilar__xnor2_1", "logic", 13, "xors.compact_xor", ("A", "B"), ("Y",),
         function={"Y": "!(A^B)"}, params={"inverted": True}, kit=("sky130_fd_sc_hd__xnor2_1",),
         load=5e-15),
    Cell("pilar__xnor2_2", "logic", 13, "xors.compact_xor", ("A", "B"), ("Y",),
         function={"Y": "!(A^B)"}, params={"inverted": True, "drive": 2},
         kit=("sky130_fd_sc_hd__xnor2_2",), load=10e-15),
    Cell("pilar__xor3_1", "logic", 19, "xors.compact_xor3", ("A", "B", "C"), ("X",),
         function={"X": "A^B^C"},
         kit=("sky130_fd_sc_hd__xor3_1",), load=5e-15),
    # 4-bit magnitude comparator (single height, gate-matrix generator); pins A0..A3, B0..B3
    Cell("pilar__cmp4_1", "logic", 67, "comparators.cmp4",
         ("A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"), ("EQ", "GT"),
         function={"EQ": "!(A3^B3)&!(A2^B2)&!(A1^B1)&!(A0^B0)",     # A == B
                   "GT": "(A3&!B3) | !(A3^B3)&((A2&!B2) | !(A2^B2)&((A1&!B1)"   # A > B,
                         " | !(A1^B1)&A0&!B0))"},                                # unsigned
         power=("VPWR", "VGND")),    # its own tap column ties the bodies (LU at 29 um width)
]

BY_NAME = {c.name: c for c in CELLS}


def get(name):
    """The declared cell of that name, or a clear error listing the known ones."""
    try:
        return BY_NAME[name]
    except KeyError:
        raise SystemExit(f"unknown cell '{name}'; PILAR cells are: {', '.join(BY_NAME)}") from None


def holds(c):
    """A state cell that claims to hold its output in every hold state (the retention bench)."""
    return c.kind == "state" and not c.part


if __name__ == "__main__":      # the Makefile's cell lists: all, `seu` (hardened), `logic` (bench),
    import sys                  # `holds` (retention)
    pick = {"seu": lambda c: c.seu, "logic": lambda c: c.load > 0,
            "holds": holds}.get(sys.argv[1] if sys.argv[1:] else "")
    print(" ".join(c.name for c in CELLS if pick is None or pick(c)))
