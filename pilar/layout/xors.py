"""The XOR family on the gate-matrix generator, single height (SITE pilar_row).

Every cell is built of NAND2 stages, n = !(A.B), p = !(A.n), q = !(B.n), X = !(p.q): one pmos
up and two nmos in series down, which the template's widths (nmos 0.42, pmos 0.69) make rise
and fall alike at tt. Every input-to-output arc is a chain of such stages, so every arc is
balanced by construction (reports/logic.md). The XNORs end in an inverter of one nmos and two
pmos per finger (as strong as each other with the same widths); the parity cell is two XORs.

Stages with two pmos in series (NOR, AOI/OAI, the complementary 10- and 12-transistor XORs)
cannot be balanced in this template: a pmos is at most 0.69 um, the kit's nmos model starts at
0.42 um, and such a stage rose 1.4 to 2 times slower than it fell.

xor2_2 keeps the first form (nand_xor: stages share rail contacts pairwise, other stage
boundaries are diffusion breaks); the others use the compact form below (compact_xor,
compact_xor3). Slot programs: see pilar.layout.matrix.
"""
from pilar.layout.matrix import join, matrix_cell, spread

RAILS = ("VGND", "VPWR")


def nand(a, b, y):
    """NAND2 from its output contact to the rails: nmos y a . b VGND, pmos y a|b VPWR."""
    return [(y, "VPWR"), (a, a), (".", y), (b, b), RAILS]


def nand_x2(a, b, y):
    """Two NAND2 fingers between rail contacts: nmos VGND b . a y a . b VGND."""
    return [RAILS, (b, b), (".", y), (a, a), (y, "VPWR"), (a, a), (".", y), (b, b), RAILS]


def tied_nand(a, y, drive=1):
    """An inverter drawn as a NAND2 with both inputs tied and one pmos per finger: it rises and
    falls like the NAND stages before it (a plain inverter's single nmos is twice as strong).
    nmos VGND a . a y, pmos VPWR ~ VPWR a y (the first gate has no pmos: '~')."""
    one = [RAILS, (a, "~"), (".", "VPWR"), (a, a), (y, y)]
    return one if drive == 1 else one + one[::-1][1:]


def nand_xor(c, inverted=False, drive=1, wn=None, wp=None):
    """pilar__xor2_N (X = A ^ B) or, inverted, pilar__xnor2_N (Y = !(A ^ B), the XOR then a
    tied NAND). drive=2: the output stage has two fingers. wn, wp: device widths (sizing)."""
    pair = join(nand("A", "B", "n"), nand("n", "A", "p")[::-1])
    if inverted:
        prog = join(pair, join(nand("q", "p", "x"), tied_nand("x", "Y", drive)), nand("n", "B", "q"))
    else:
        # q next to the output in both: with p there the two-finger stage rose 10% slow
        last = nand_x2("q", "p", "X") if drive == 2 else nand("q", "p", "X")[::-1]
        prog = join(pair, nand("n", "B", "q"), last)
    matrix_cell(c, [spread(prog)], ["A", "B", "Y" if inverted else "X"], wn=wn, wp=wp,
                m3_pins=True)


# ---- compact forms: NAND pairs in one diffusion, kept apart by an nmos held off -----------------
#
# A NAND pair shares its rail contact: nmos y1 a1 . b1 VGND b2 . a2 y2, pmos VPWR a1 y1 b1 VPWR
# b2 y2 a2 VPWR. Its nmos ends on the two outputs, its pmos on VPWR at both ends, so two pairs
# abut through one column with an nmos gated by VGND (ISO, off: it keeps y2 and y3 apart) and
# the pmos diffusion passing under it from VPWR to VPWR. Every NAND output has one nmos
# contact, so the nmos side of a network of k NAND2s needs k/2 - 1 such breaks; a diffusion
# break would cost two columns, the off nmos one.

ISO = ("VGND", "~")
GAP = [(None, "x"), (None, "Y"), (None, "x")]     # nmos diffusion break holding two inverter pmos


def pair(first, second):
    """Two NAND2s (a, b, y) sharing the rail contact: the first's output at the left end, the
    second's at the right; a is the input next to the output in each."""
    return join(nand(*first), nand(*second)[::-1])


def compact_xor(c, inverted=False, drive=1):
    """pilar__xor2_1 (X = A ^ B), pilar__xnor2_1 / _2 (Y = !(A ^ B)) in compact form:
    n = !(A.B), p = !(A.n), q = !(B.n), x = !(p.q) (NAND stages, 0.42 / 0.69 um), and for the
    XNORs Y = !x by an inverter of one nmos and two pmos per finger (as strong as each other
    with the template's widths). xor2_1: two NAND pairs and one off nmos, 9 columns.
    xnor2_1 / xnor2_2: the nmos side needs two trails more than the pmos side; one gap of the
    nmos diffusion holds two of the inverter's pmos (GAP), and xnor2_1 has one off nmos as
    well: 12 columns each."""
    out = "x" if inverted else "X"
    left, right = pair(("A", "B", "n"), ("n", "A", "p")), pair(("n", "B", "q"), ("q", "p", out))
    if not inverted:
        prog = left + [ISO] + right
    elif drive == 1:
        # x stage | off nmos | inverter nmos | q stage | two inverter pmos over an nmos
        # diffusion break | p and n stages
        prog = (nand("q", "p", "x")[::-1] + [ISO, ("Y", "VPWR"), ("x", "~")] + nand("n", "B", "q")[::-1]
                + GAP + pair(("n", "A", "p"), ("A", "B", "n")))
    else:
        fingers = [RAILS, ("x", "x"), ("Y", "Y"), ("x", "x"), RAILS]
        prog = (left + GAP + nand("n", "B", "q") + fingers[1:] + nand("q", "p", "x")[::-1][1:])
    slots = spread(prog, flex=True)
    land, seed = COMPACT_LANDING[(inverted, drive)]
    matrix_cell(c, [slots], ["A", "B", out if not inverted else "Y"], flex=True, m3_pins=True,
                land=land, seed=seed)


# per compact variant (inverted, drive): the port that the cell's routing boxes in (taken to
# met3 by the router, see matrix_cell) and the first seed whose negotiation converges with it
COMPACT_LANDING = {(False, 1): (("A",), 1), (True, 1): (("Y",), 8), (True, 2): (("A",), 2)}


def compact_xor3(c):
    """pilar__xor3_1: X = A ^ B ^ C as two four-NAND XORs (P = A ^ B, X = P ^ C) in four NAND
    pairs kept apart by three off nmos: 19 columns. A's pair is at the left end of the cell: A's
    two gates share one pad (a poly bar), which in the middle of the cell was boxed in by B's and
    C's met2/met3 (a block router had no legal way onto it); at the end, with m3_pins, every port
    gets its met3 landing. Each off nmos takes the low pad level (its VGND strap then stays below
    the high one): in the first and third pairs both NANDs have the same input next to the rail
    (A, P), whose two gates share one pad through a poly bar, which shifts the alternation by one.
    n1 = !(B.A), p1 = !(n1.A) | q1 = !(n1.B), P = !(q1.p1) | n2 = !(C.P), p2 = !(n2.P) |
    q2 = !(n2.C), X = !(q2.p2) (in each NAND the first input is next to the output)."""
    prog = (pair(("B", "A", "n1"), ("n1", "A", "p1")) + [ISO]
            + pair(("n1", "B", "q1"), ("q1", "p1", "P")) + [ISO]
            + pair(("C", "P", "n2"), ("n2", "P", "p2")) + [ISO]
            + pair(("n2", "C", "q2"), ("q2", "p2", "X")))
    matrix_cell(c, [spread(prog, flex=True)], ["A", "B", "C", "X"], flex=True, m3_pins=True)
