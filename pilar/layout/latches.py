"""The hardened-latch family on the gate-matrix generator: ISC, clocked ISC, C-elements and
the DNU-tolerant latch (DNUL) of Yan et al. (../shared/references/000_849797e5b44ddb7e.txt,
sections 3.1-3.2). All double height (SITE pilar_dbl).

Each part is a slot program (see pilar.layout.matrix) with its output at the left end and the
rails at the right, so that parts chain by sharing a rail contact or an output node.

Clocking: GATE = 1 is transparent. Clocked parts are off then: their pmos clock device is
gated by GATE (CK) and their nmos one by GATE_N (CKN). The clock devices sit next to the output,
not the rails: a clocked part that is off then holds its output isolated from its own stack,
so no charge is shared with the stack's inner nodes when the data inputs change.
"""
from pilar.layout.matrix import join, matrix_cell, spread

RAILS = ("VGND", "VPWR")


def isc(c, p, n, y, clock=None, c_at_rails=False):
    """Input-split C-element: pmos C-P in series to VPWR, nmos C-N in series to VGND, output y.
    clock = (ckn, ck) adds the clocked pair between the output and the stacks.
    c_at_rails: the C device next to the rails instead of next to the output (or the clock
    pair), so that the rail end is a through gate and two such parts can share the rail contact
    without a spacer (see dnul_halves)."""
    prog = [(y, y)] + ([clock, (".", ".")] if clock else [])
    stack = [(c, c), (".", "."), (n, p)]
    return prog + (stack[::-1] if c_at_rails else stack) + [RAILS]


def ce(inputs, y, clock=None):
    """C-element of len(inputs) inputs (inverting): the same inputs on both stacks."""
    prog = [(y, y)] + ([clock, (".", ".")] if clock else [])
    for k, a in enumerate(reversed(inputs)):
        prog += [(a, a), (".", ".")] if k < len(inputs) - 1 else [(a, a)]
    return prog + [RAILS]


def inverter(a, y):
    return [(y, y), (a, a), RAILS]


def tgate(a, b, ck, ckn):
    """Transmission gate a <-> b: nmos gated by ck, pmos by ckn."""
    return [(a, a), (ck, ckn), (b, b)]


def rev(prog):
    return list(reversed(prog))


def _part(c, prog, ports):
    matrix_cell(c, [spread(prog), []], ports)


def isc_cell(c):
    """pilar__isc_1: Y = 1 when C = P = 0, 0 when C = N = 1, else holds (ISC of Fig. 1c)."""
    _part(c, isc("C", "P", "N", "Y"), ["C", "P", "N", "Y"])


def iscc_cell(c):
    """pilar__iscc_1: clocked ISC, on only in hold (CK = 0, CKN = 1)."""
    _part(c, isc("C", "P", "N", "Y", clock=("CKN", "CK")), ["C", "P", "N", "CK", "CKN", "Y"])


def ce2_cell(c):
    """pilar__ce2_1: two-input C-element, Y = !A when A = B, else holds."""
    _part(c, ce(["A", "B"], "Y"), ["A", "B", "Y"])


def cec_cell(c):
    """pilar__cec_1: clocked two-input C-element (on only when CK = 0, CKN = 1)."""
    _part(c, ce(["A", "B"], "Y", clock=("CKN", "CK")), ["A", "B", "CK", "CKN", "Y"])


def tcec_cell(c):
    """pilar__tcec_1: clocked three-input C-element (on only when CK = 0, CKN = 1)."""
    _part(c, ce(["A", "B", "C"], "Y", clock=("CKN", "CK")), ["A", "B", "C", "CK", "CKN", "Y"])


def dnul_halves():
    """The two half-row slot programs of pilar__dnul_1 (row 0, row 1), before spreading."""
    ck = ("CKN", "GATE")
    N = [f"N{i}" for i in range(6)]

    def loop_isc(i):
        return isc(N[i], N[(i + 4) % 6], N[(i + 2) % 6], N[(i + 1) % 6],
                   clock=ck if i % 2 else None, c_at_rails=True)

    half_a = join(inverter("GATE", "CKN"), rev(loop_isc(5)), tgate("N0", "D", "GATE", "CKN"),
                  tgate("D", "N2", "GATE", "CKN"), loop_isc(1), rev(loop_isc(0)))
    half_b = join(loop_isc(4), rev(loop_isc(3)), tgate("N4", "D", "GATE", "CKN"),
                  tgate("D", "Q", "GATE", "CKN"), ce(["N1", "N3", "N5"], "Q", clock=ck),
                  rev(loop_isc(2)))
    return [spread(half_a), spread(half_b)]


def isc_gate_site(i, side):
    """Cell coordinates (um) of the mcon that ties ISCi's P (side "P") or N (side "N") gate
    contact to its loop node in pilar__dnul_1: where a damaged copy cuts it."""
    from pilar import tech as T
    from pilar.layout.matrix import LEVELS, SLOT, X0
    want = (f"N{(i + 2) % 6}", f"N{(i + 4) % 6}")          # the split gate (N input, P input)
    for half, slots in enumerate(dnul_halves()):
        hits = [k for k, g in enumerate(slots) if k % 2 and tuple(g) == want]
        if hits:
            y = LEVELS[2] if side == "P" else LEVELS[1]
            return X0 + hits[0] * SLOT, (y if half == 0 else T.DBL_H - y)
    raise ValueError(f"no ISC{i} in pilar__dnul_1")


def dnul(c):
    """pilar__dnul_1: DNU-tolerant latch, pins D, GATE, Q like sky130_fd_sc_hd__dlxtp_1.

    Six ISCs in a loop: ISCi has C = Ni, P = N(i+4), N = N(i+2) and drives N(i+1); ISC1, 3, 5
    are clocked (off while transparent). TG0-2 write D onto N0, N2, N4; TG3 is the fast D-to-Q
    path. The output TCE (inputs N1, N3, N5) is clocked: while GATE = 1, TG3 drives Q, and an
    unclocked TCE would still drive Q from the old N1/N3/N5 until the loop caught up, fighting
    TG3 on every D edge; clocked, it drives Q only in hold. GATE_N is made here by an
    inverter; GATE itself is the clock of the nmos TG devices and the pmos clocked devices.
    """
    # Q is boxed in by the loop's routing: the router takes it to met3 (land)
    matrix_cell(c, dnul_halves(), ["D", "GATE", "Q"], labels=[f"N{i}" for i in range(6)],
                m3_pins=True, land=("Q",))


def keeper():
    """The output keeper of pilar__dnulk_1: QB = !Q, and Q held through a device gated by QB in
    series with three in parallel gated by N1, N3, N5 (on each stack). The path towards the
    rail that the output C-element drives is open whenever that C-element is on (N1 = N3 = N5),
    so the keeper, made of minimum devices, never fights it; it holds Q while the C-element is
    off. Internal nodes KN, KP join the QB device to the parallel ones."""
    return join(inverter("Q", "QB"),
                [RAILS, ("N5", "N5"), ("KN", "KP"), ("N3", "N3"), RAILS, ("N1", "N1"),
                 ("KN", "KP"), ("QB", "QB"), ("Q", "Q")])


def dnulk_halves():
    """pilar__dnulk_1: the halves of pilar__dnul_1, the keeper after row 0's."""
    a, b = dnul_halves()
    return [spread(join(a, keeper())), b]


def dnulk(c):
    """pilar__dnulk_1: pilar__dnul_1 with an output keeper for long storage (the paper's
    DNUL_keeper, section 3.2). After some double upsets one of N1, N3, N5 stays wrong until the
    next write, the output C-element is off and Q would be held only by its capacitance against
    leakage (through TG3 to D among others); the keeper (see keeper()) holds it. Seed 4 is the
    first whose negotiation converges (in 140 of 150 rounds)."""
    matrix_cell(c, dnulk_halves(), ["D", "GATE", "Q"], labels=[f"N{i}" for i in range(6)],
                seed=4, m3_pins=True)
