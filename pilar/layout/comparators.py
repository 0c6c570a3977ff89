"""The 4-bit magnitude comparator on the gate-matrix generator (single height, SITE pilar_row).

pilar__cmp4_1: EQ = (A == B), GT = (A > B) unsigned, pins A0..A3, B0..B3 (plain names: Magic,
netgen, Verilog and LEF all take them; no bus brackets).

Logic (static CMOS, every gate one stage):
  per bit i:  An_i = !A_i,  g_i = A_i & !B_i = NOR(An_i, B_i),  nl_i = !(!A_i & B_i) = NAND(An_i, B_i)
  GT = g3 + nl3 g2 + nl3 nl2 (g1 + nl1 g0)   (A_i > B_i wins; "not less" passes the lower bits
  on: the e_i of the textbook form can be nl_i because g_i already decided when it is 1).
  Two levels, four stages from any input to GT (a ripple chain was six, slower than the kit):
    H01n = AOI21(nl1, g0; g1),  G23n = AOI21(nl3, g2; g3),  W23 = NAND(nl2, nl3),
    GT = OAI21(W23, H01n; G23n)
  EQ = nl0 nl1 nl2 nl3 & !(g0 + g1 + g2 + g3), gathered per bit pair so that few nets cross
  the cell:  W01 = NAND(nl0, nl1), Z01 = NOR(g0, g1), Z23 = NOR(g2, g3), K = NAND(Z01, Z23),
  EQ = NOR3(W01, W23, K), its pull-up in two parallel chains

Each gate is a slot program (see pilar.layout.matrix); blocks join on a shared rail contact
(two-finger inverters have the rails at both ends, so a NAND2 | INV | NOR2 bit is one diffusion);
other blocks are separated by diffusion breaks.
The device widths are the matrix template's (nmos 0.42, pmos 0.69); drive is tuned by fingers.
"""
import klayout.db as kdb

from pilar import tech as T
from pilar.layout.devices import licon_stack
from pilar.layout.matrix import SLOT, X0, join, matrix_cell, spread
from pilar.layout.wellcells import NTAP_Y, PTAP_Y

R = ("VGND", "VPWR")

INPUTS = ("A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3")
OUTPUTS = ("EQ", "GT")


def inv2(a, y):
    """Two-finger inverter, rails at both ends."""
    return [R, (a, a), (y, y), (a, a), R]


def nand2(a, b, y):
    """Y = !(a b): series nmos y-a-b-VGND, parallel pmos; rails at the right end."""
    return [(y, "VPWR"), (a, a), (".", y), (b, b), R]


def nor2(a, b, y):
    """Y = !(a + b): parallel nmos, series pmos y-a-b-VPWR; rails at the right end."""
    return [("VGND", y), (a, a), (y, "."), (b, b), R]


def nand4(ins, y):
    a, b, c, d = ins
    return [(y, "VPWR"), (a, a), (".", y), (b, b), (".", "VPWR"), (c, c), (".", y), (d, d), R]


def nor4(ins, y):
    a, b, c, d = ins
    return [("VGND", y), (a, a), (y, "."), (b, b), ("VGND", "."), (c, c), (y, "."), (d, d), R]


def nor3_r(a, b, c, y):
    """nor3 with the rails at the right end: nmos y-a-VGND-b-y-c-VGND, pmos y-a-b-c-VPWR."""
    return [(y, y), (a, a), ("VGND", "."), (b, b), (y, "."), (c, c), R]


def p_chain(ins, y):
    """A pmos-only series chain y-ins[0]-...-ins[-1]-VPWR (no nmos under it): a second finger
    of a NOR's pull-up, appended after a contact that carries y on the p side."""
    prog = []
    for k, a in enumerate(ins):
        prog += [(None, a), (None, "." if k < len(ins) - 1 else "VPWR")]
    return prog


def aoi21(a, b, c, y, m):
    """Y = !(a b + c); m is the pmos node between the (a || b) pair and c."""
    return [(y, m), (a, a), (".", "VPWR"), (b, b), ("VGND", m), (c, c), (y, y)]


def oai21(a, b, c, y, m):
    """Y = !((a + b) c); m is the nmos node between the (a || b) pair and c."""
    return [(m, y), (a, a), ("VGND", "."), (b, b), (m, "VPWR"), (c, c), (y, y)]


def rev(prog):
    return list(reversed(prog))


def bit(i):
    """One bit's NAND2 | two-finger INV | NOR2: An = !A, nl = NAND(An, B), g = NOR(An, B)."""
    a, b = f"A{i}", f"B{i}"
    return nand2(f"An{i}", b, f"nl{i}") + inv2(a, f"An{i}")[1:-1] + rev(nor2(f"An{i}", b, f"g{i}"))


def pair(ok, more, w, z):
    """W = NAND(ok...), Z = NOR(more...) of a bit pair, sharing their rail contact."""
    return nand2(*ok, w) + rev(nor2(*more, z))[1:]


def cmp4_program():
    """The half-row slot program of pilar__cmp4_1, left to right, and the slot of its tap. The order
    keeps each gate next to the bits it reads (a single row has six routing levels only); K and
    EQ's NOR3 share one diffusion. The tap sits between the two halves."""
    # EQ's NOR3 gets a second pmos chain: three pmos in series would rise four times slower
    # than the nmos fall
    middle = (nand2("Z01", "Z23", "K") + rev(nor3_r("W01", "W23", "K", "EQ"))[1:]
              + p_chain(("W01", "W23", "K"), "EQ"))
    left = join(bit(0), pair(("nl0", "nl1"), ("g0", "g1"), "W01", "Z01"), bit(1),
                aoi21("nl1", "g0", "g1", "H01n", "m1"), middle)
    right = join(oai21("W23", "H01n", "G23n", "GT", "m4"), bit(2),
                 aoi21("nl3", "g2", "g3", "G23n", "m3"),
                 pair(("nl2", "nl3"), ("g2", "g3"), "W23", "Z23"), bit(3))
    left, right = spread(left, flex=True), spread(right, flex=True)
    return left + TAP_BREAK + right, len(left) + len(TAP_BREAK) // 2


# The cell is about 31 um wide: two abutted copies would put the diffusion in their middle more
# than the latch-up reach (LU.2/LU.3, 15 um) from the taps beside them, so the cell carries its
# own tap column (the geometry of pilar__tap_1) in a wide diffusion break near its middle:
# 5 empty slots (1.29 um contact to contact) leave DIFF_S between the tap and both diffusions.
TAP_BREAK = [(None, None)] * 5


def tap_column(c, x):
    """p+ tap to VGND low and n+ tap to VPWR high at x, li1 to the rails (which have mcons);
    the row's nsdm / psdm are opened around each tap and the tap's own implant drawn there."""
    w = (TAP_X_HALF + T.DIFF_IMPL_ENC)
    windows = {"nsdm": (0.0, PTAP_Y[1] + T.DIFF_IMPL_ENC), "psdm": (NTAP_Y[0] - T.DIFF_IMPL_ENC, T.ROW_H)}
    ly = c.layout
    for name, (y0, y1) in windows.items():
        shapes = c.cell.shapes(ly.layer(*T.LAYERS[name]))
        region = kdb.Region(shapes)
        hole = kdb.Region(kdb.DBox(x - w, y0, x + w, y1).to_itype(ly.dbu))
        shapes.clear()
        shapes.insert(region - hole)
    c.rect("psdm", x - w, 0.0, x + w, windows["nsdm"][1])
    c.rect("nsdm", x - w, windows["psdm"][0], x + w, T.ROW_H)
    for ys, rail in ((PTAP_Y, "VGND"), (NTAP_Y, "VPWR")):
        c.rect("tap", x - TAP_X_HALF, ys[0], x + TAP_X_HALF, ys[1])
        l0, l1 = licon_stack(c, x, ys[0], ys[1], T.LICON_TAP_ENC[1])
        y0, y1 = (0.0, l1 + T.LI_LICON_ENC[1]) if rail == "VGND" else (l0 - T.LI_LICON_ENC[1], T.ROW_H)
        c.rect("li1", x - T.LI_W / 2, y0, x + T.LI_W / 2, y1)


TAP_X_HALF = (T.TRACK - 2 * T.DIFF_EDGE) / 2        # the 0.19 wide tap strip of pilar__tap_1


def cmp4(c):
    """pilar__cmp4_1: EQ = (A == B), GT = (A > B), 4-bit unsigned."""
    # flex: each A input's two inverter gates share one pad (a poly bar over the An contact
    # between them), so A and An no longer cross in the bit. Every input is boxed in by its
    # bit's routing: the router takes A0-A3 and B0-B3 to met3 (land) in the one routing, EQ and
    # GT get additive landings. Seed 3 converges in 41 rounds.
    prog, tap_slot = cmp4_program()
    matrix_cell(c, [prog], list(INPUTS + OUTPUTS), seed=3, flex=True, m3_pins=True, land=INPUTS)
    tap_column(c, X0 + tap_slot * SLOT)
    # the tap ties the bodies to the rails: no separate VPB / VNB pins (as pilar__tap_1)
    for name in ("nwell.pin", "nwell.label", "pwell.pin", "pwell.label"):
        c.cell.shapes(c.layout.layer(*T.LAYERS[name])).clear()
    for pin in ("VPB", "VNB"):
        c.pins.pop(pin)
