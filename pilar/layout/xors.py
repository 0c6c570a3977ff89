"""The XOR family on the gate-matrix generator, single height (SITE pilar_row).

Every cell is the complementary 12-transistor XOR: input inverters make Ab, Bb, and a core
with a 2-high nmos stack and a 2-high pmos stack on every path

    XOR  pull-down (A.B) | (Ab.Bb)      pull-up (A|B) & (Ab|Bb)
    XNOR pull-down (A.Bb) | (Ab.B)      pull-up (A|Bb) & (Ab|B)

so that every input-to-output arc rises and falls through the same kind of path: either the
input's own device pair in the core, or its inverter and then the core. Rise and fall then
balance with one pmos/nmos width ratio (wn, wp) for the whole cell, which is what the sizing
(reports/logic.md) tunes. The parity cell is two such stages, the first one's output P
inverted like an input.

Slot programs (see pilar.layout.matrix): the core's nmos series nodes are '.' (no contact),
its pmos middle node m is contacted at both ends and at the centre.
"""
from pilar.layout.matrix import join, matrix_cell, spread

RAILS = ("VGND", "VPWR")


def inverters(a, ab, b, bb):
    """Two inverters sharing their rail contact: a -> ab, b -> bb."""
    return [(ab, ab), (a, a), RAILS, (b, b), (bb, bb)]


def core(a, ab, b, bb, y, m, fingers=1):
    """XOR core y = a ^ b (pass b, bb swapped for XNOR). One finger: nmos y bb . ab VGND b . a y,
    pmos m bb y ab m b VPWR a m (this order routes in one row: the output's pmos contact is not
    next to a contact of m); more fingers repeat it, sharing the end contact (y, m)."""
    one = [(y, m), (bb, bb), (".", y), (ab, ab), ("VGND", m), (b, b), (".", "VPWR"), (a, a), (y, m)]
    prog = list(one)
    for k in range(1, fingers):
        prog += one[1:]
    return prog


def xor2(c, inverted=False, buffered=False, wn=None, wp=None):
    """pilar__xor2_N / pilar__xnor2_N: X = A ^ B, or Y = !(A ^ B) when inverted. buffered: the
    core makes the complement on node n and a two-finger inverter drives the output (the _2
    cells: a two-finger core does not route in one row)."""
    y = "Y" if inverted else "X"
    b, bb = ("Bb", "B") if inverted != buffered else ("B", "Bb")
    prog = join(inverters("A", "Ab", "B", "Bb"), core("A", "Ab", b, bb, "n" if buffered else y, "m"))
    if buffered:
        prog = join(prog, [(y, y), ("n", "n"), RAILS, ("n", "n"), (y, y)])
    matrix_cell(c, [spread(prog)], ["A", "B", y], wn=wn, wp=wp)


def xor3(c, wn=None, wp=None):
    """pilar__xor3_1: X = A ^ B ^ C, P = A ^ B then X = P ^ C."""
    prog = join(inverters("A", "Ab", "B", "Bb"), core("A", "Ab", "B", "Bb", "P", "m1"),
                inverters("P", "Pb", "C", "Cb"), core("P", "Pb", "C", "Cb", "X", "m2"))
    matrix_cell(c, [spread(prog)], ["A", "B", "C", "X"], wn=wn, wp=wp)
