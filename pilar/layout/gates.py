"""Static CMOS gates with one poly row: inv, buf, nand2, nor2, the tie cell and the
double-height buffer that proves the pilar_dbl template (one family, one column scheme).

Pin sketch of a column cell (x grows right, p row on top):

    VPWR ==============================
      p:  [c0] g [c1] g [c2] ...      contacts at COL_PITCH, gates between
      row of poly contacts (inputs)   li1 pads, PAD_CLEAR from any li1 that crosses it
      n:  [c0] g [c1] g [c2] ...
    VGND ==============================
"""
from pilar import tech as T
from pilar.layout.canvas import draw_frame, draw_implants
from pilar.layout.devices import (GATE_OFFSET, HALF_LICON, contact, diffusion, gate, mcon,
                                  ndiff_span, pdiff_span, poly_contact, via)

C0 = T.DIFF_EDGE + HALF_LICON + T.LICON_DIFF_ENC[0]          # first contact column, 0.26
# centre distance from an input's li1 pad to a li1 strip that crosses the contact row
PAD_CLEAR = HALF_LICON + T.LI_LICON_ENC[1] + T.LI_S + T.LI_W / 2   # 0.42
P = T.COL_PITCH


def _strip(r, x, y0, y1, pin=None):
    """Vertical li1 strip at column x; a pin if named."""
    if pin:
        r.pin(pin, "li1", x - T.LI_W / 2, y0, x + T.LI_W / 2, y1)
    else:
        r.rect("li1", x - T.LI_W / 2, y0, x + T.LI_W / 2, y1)


def _inverter(r, c0, nf, wn, wp, a, y):
    """nf-finger inverter from column c0: rails on even columns, output on odd ones.
    a / y: (name, is_pin). Returns (input li1 pad, output column x, output strip y-span)."""
    ns, ps = ndiff_span(wn), pdiff_span(wp)
    cols = [c0 + k * P for k in range(nf + 1)]
    for span in (ns, ps):
        diffusion(r, cols[0], cols[-1], span)
    out = None
    for k, x in enumerate(cols):
        if k % 2 == 0:
            contact(r, x, ns, "VGND")
            contact(r, x, ps, "VPWR")
        else:
            n, p = contact(r, x, ns), contact(r, x, ps)
            _strip(r, x, n[0], p[1], y[0] if y[1] else None)
            out = (x, (n[0], p[1]))
    gates = [x + GATE_OFFSET for x in cols[:-1]]
    for g in gates:
        gate(r, g, ns[0], ps[1])
    lc = cols[1] - PAD_CLEAR
    pad = poly_contact(r, lc, poly_x=(lc, gates[-1] + T.POLY_W / 2))
    if a[1]:
        r.pin(a[0], "li1", *pad)
    return pad, out[0], out[1]


def inv(c, nf=1, wn=T.WN_MAX, wp=T.WP_MAX):
    """pilar__inv_N: Y = !A, nf parallel fingers."""
    draw_frame(c)
    r = c.row(0)
    draw_implants(r, 0, c.width)
    _inverter(r, C0, nf, wn, wp, ("A", True), ("Y", True))


def buf(c, wn1=0.42, wp1=0.65, wn=T.WN_MAX, wp=T.WP_MAX):
    """pilar__buf_2: X = A. A 1-finger input inverter drives a 2-finger output inverter; the
    internal node n runs on li1 through the contact row to the output stage's gate contact."""
    draw_frame(c)
    r = c.row(0)
    draw_implants(r, 0, c.width)
    _, xn, nspan = _inverter(r, C0, 1, wn1, wp1, ("A", True), ("n", False))
    c2 = xn + 2 * (HALF_LICON + T.LICON_DIFF_ENC[0]) + T.DIFF_S     # next diffusion's column
    pad, _, _ = _inverter(r, c2, 2, wn, wp, ("n", False), ("X", True))
    r.rect("li1", xn - T.LI_W / 2, pad[1], pad[2], pad[3])


def _two_input(c, series_n):
    """nand2 (series nmos, parallel pmos) or nor2 (the dual). Columns c0, c1, c2; the output
    joins c1's parallel-side contact to c0's series-side contact along the series diffusion."""
    draw_frame(c)
    r = c.row(0)
    draw_implants(r, 0, c.width)
    ns, ps = ndiff_span(T.WN_MAX), pdiff_span(T.WP_MAX)
    c0, c1, c2 = C0, C0 + P, C0 + 2 * P
    for span in (ns, ps):
        diffusion(r, c0, c2, span)
    ser, par = (ns, ps) if series_n else (ps, ns)
    ser_rail, par_rail = ("VGND", "VPWR") if series_n else ("VPWR", "VGND")
    s0 = contact(r, c0, ser)                 # output end of the series stack
    contact(r, c2, ser, ser_rail)
    contact(r, c0, par, par_rail)
    contact(r, c2, par, par_rail)
    p1 = contact(r, c1, par)
    # output: strip at c1 from the parallel contacts to the series side, then across to c0
    if series_n:
        band = (s0[1] - T.LI_W, s0[1])
        _strip(r, c1, band[0], p1[1], "Y")
    else:
        band = (s0[0], s0[0] + T.LI_W)
        _strip(r, c1, p1[0], band[1], "Y")
    r.rect("li1", c0 - T.LI_W / 2, band[0], c1 + T.LI_W / 2, band[1])
    ga, gb = c0 + GATE_OFFSET, c1 + GATE_OFFSET
    for g in (ga, gb):
        gate(r, g, ns[0], ps[1])
    pa = poly_contact(r, c1 - PAD_CLEAR, poly_x=(c1 - PAD_CLEAR, ga + T.POLY_W / 2))
    pb = poly_contact(r, c1 + PAD_CLEAR, poly_x=(gb - T.POLY_W / 2, c1 + PAD_CLEAR))
    r.pin("A", "li1", *pa)
    r.pin("B", "li1", *pb)


def nand2(c):
    """pilar__nand2_1: Y = !(A & B)."""
    _two_input(c, series_n=True)


def nor2(c):
    """pilar__nor2_1: Y = !(A | B)."""
    _two_input(c, series_n=False)


TIE_W = 0.65
TIE_POLYCONT_HI = 1.85      # the nmos gate's contact, up in the p half where no pdiff lies
TIE_POLYCONT_LO = 0.45      # the pmos gate's contact, down in the n half where no ndiff lies


def conb(c):
    """pilar__conb_1: HI and LO tie outputs, so no gate connects straight to a rail.

    nmos (VGND, gate HI, drain LO) on columns c0-c1; pmos (HI, gate LO, VPWR) on c2-c3. Each
    gate reaches its contact in the half where the other device type has no diffusion, so psdm
    is only drawn over the pmos (POLYCONT_PSDM_S from the nmos gate's contact)."""
    draw_frame(c)
    r = c.row(0)
    c0, c1, c2, c3 = (C0 + k * P for k in range(4))
    ns, ps = ndiff_span(TIE_W), pdiff_span(T.WP_MAX)
    gn, gp = c0 + GATE_OFFSET, c2 + GATE_OFFSET
    psdm_x0 = gn + HALF_LICON + T.POLYCONT_PSDM_S + 0.01
    r.rect("nsdm", 0, 0, c.width, T.IMPL_SPLIT_Y)
    r.rect("psdm", psdm_x0, T.IMPL_SPLIT_Y, c.width, T.ROW_H)
    diffusion(r, c0, c1, ns)
    diffusion(r, c2, c3, ps)
    contact(r, c0, ns, "VGND")
    lo = contact(r, c1, ns)
    hi = contact(r, c2, ps)
    contact(r, c3, ps, "VPWR")
    # nmos gate up to its contact; li1 from there to the HI contacts
    r.rect("poly", gn - T.POLY_W / 2, ns[0] - T.POLY_ENDCAP, gn + T.POLY_W / 2, TIE_POLYCONT_HI)
    pad = poly_contact(r, gn, TIE_POLYCONT_HI, npc=True)
    r.pin("HI", "li1", pad[0], pad[1], c2 + T.LI_W / 2, pad[3])
    # pmos gate down to its contact; li1 from there to the LO contacts
    r.rect("poly", gp - T.POLY_W / 2, TIE_POLYCONT_LO, gp + T.POLY_W / 2, ps[1] + T.POLY_ENDCAP)
    pad = poly_contact(r, gp, TIE_POLYCONT_LO, npc=True)
    r.pin("LO", "li1", c1 - T.LI_W / 2, pad[1], pad[2], pad[3])
    assert hi[0] <= TIE_POLYCONT_HI and lo[1] >= TIE_POLYCONT_LO + T.LICON


def dhbuf(c):
    """pilar__dhbuf_1: double-height X = A, the pilar_dbl template's test cell. The input
    inverter sits in the bottom row, the output inverter in the mirrored top row; the node
    between them crosses the middle VPWR rail on met2."""
    draw_frame(c)
    r0, r1 = c.row(0), c.row(1)
    for r in (r0, r1):
        draw_implants(r, 0, c.width)
    _, xn, span = _inverter(r0, C0, 1, T.WN_MAX, T.WP_MAX, ("A", True), ("n", False))
    pad, _, _ = _inverter(r1, C0, 1, T.WN_MAX, T.WP_MAX, ("n", False), ("X", True))
    y_lo = 2.0                                        # on the n strip, below the VPWR rail
    px, py = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
    for r, x, y in ((r0, xn, y_lo), (r1, px, py)):
        mcon(r, x, y)
        via(r, x, y)
    hw = T.VIA / 2 + T.VIA_ENC[0]
    y_hi = T.DBL_H - py                               # the top pad in cell coordinates
    c.rect("met2", xn - hw, y_lo, xn + hw, y_hi + hw)
    c.rect("met2", px - hw, y_hi - hw, xn + hw, y_hi + hw)
