"""The XOR family on the gate-matrix generator, single height (SITE pilar_row).

Every cell is the four-NAND XOR, n = !(A.B), p = !(A.n), q = !(B.n), X = !(p.q): each stage is
a NAND2, one pmos up and two nmos in series down, and the template's widths (nmos 0.42, pmos
0.69) make that stage rise and fall alike at tt. Every input-to-output arc is a chain of such
stages, so every arc is balanced by construction (reports/logic.md). The XNORs add a NAND2 with
tied inputs and one pmos as the inverter (a plain inverter's single nmos is about twice as fast
as its pmos); the parity cell is two XORs in a row.

The complementary 12-transistor XOR (input inverters and a core with two pmos in series on
every pull-up) was tried first: it is smaller (9 tracks) but the two series pmos cannot be
balanced within this template (pmos at most 0.69, a standard-cell nmos at least 0.36 um):
rise/fall up to 1.9 at tt.

Slot programs (see pilar.layout.matrix): stages share rail contacts pairwise; other stage
boundaries are diffusion breaks.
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
    matrix_cell(c, [spread(prog)], ["A", "B", "Y" if inverted else "X"], wn=wn, wp=wp)


def nand_xor3(c, wn=None, wp=None):
    """pilar__xor3_1: X = A ^ B ^ C as two four-NAND XORs, P = A ^ B then X = P ^ C."""
    def xor(a, b, y, k):
        n, p, q = (f"{v}{k}" for v in "npq")
        return join(join(nand(a, b, n), nand(n, a, p)[::-1]), nand(n, b, q), nand(q, p, y)[::-1])
    matrix_cell(c, [spread(join(xor("A", "B", "P", 1), xor("P", "C", "X", 2)))],
                ["A", "B", "C", "X"], wn=wn, wp=wp)
