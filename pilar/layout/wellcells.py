"""The cells a placed row needs besides logic: well tap, fill and decap (one family)."""
from pilar import tech as T
from pilar.layout.canvas import draw_frame, draw_implants
from pilar.layout.devices import HALF_LICON, contact, diffusion, licon_stack

TAP_X = (T.DIFF_EDGE, T.TRACK - T.DIFF_EDGE)      # 0.19 wide tap strip (ntap area, nsd.10b)
PTAP_Y = (T.DIFF_S / 2, 0.775)          # clear of the mirrored row's tap by DIFF_S
# nsdm of the tap starts IMPL_S above the highest nsdm/psdm split of any cell (the gate-matrix
# cells' 1.67), so that the corner it makes with a neighbour's nsdm keeps nsdm.2
NTAP_Y = (2.05 + T.DIFF_IMPL_ENC, T.ROW_H - T.DIFF_S / 2)


def tap(c):
    """pilar__tap_1: p+ tap to VGND (substrate) and n+ tap to VPWR (nwell), 0.46 wide.

    Implants stay inside the cell and away from the row's nsdm/psdm split so that any
    neighbour abuts: psdm only low, nsdm only high (corners stay >= 0.38 apart)."""
    draw_frame(c, body_pins=False)
    for i in range(c.rows):
        r = c.row(i)
        e = T.DIFF_IMPL_ENC
        r.rect("psdm", 0, 0, c.width, PTAP_Y[1] + e)
        r.rect("nsdm", 0, NTAP_Y[0] - e, c.width, T.ROW_H)
        for ys, rail in ((PTAP_Y, "VGND"), (NTAP_Y, "VPWR")):
            r.rect("tap", TAP_X[0], ys[0], TAP_X[1], ys[1])
            xc = (TAP_X[0] + TAP_X[1]) / 2
            l0, l1 = licon_stack(r, xc, ys[0], ys[1], T.LICON_TAP_ENC[1])
            y0, y1 = (0.0, l1 + T.LI_LICON_ENC[1]) if rail == "VGND" else (l0 - T.LI_LICON_ENC[1], T.ROW_H)
            r.rect("li1", xc - T.LI_W / 2, y0, xc + T.LI_W / 2, y1)


def fill(c):
    """pilar__fill_N: met1 rails, nwell and the row's nsdm/psdm, to close gaps in a row. Nothing
    in it uses li1, so it has no li1 rail or mcons (met1 carries the supply across). The
    implants carry the neighbours' nsdm/psdm across the gap: without them two cells that meet
    only at a corner across a row edge (a fill and a tap, say, on the other diagonal) leave
    nsdm or psdm touching at a point (nsdm.1/.2, psdm.1/.2 in a placed block)."""
    draw_frame(c, li_rails=False)
    for i in range(c.rows):
        draw_implants(c.row(i), 0, c.width, npc=False)


# A gate wider than it is long has end caps that are poly strips in their own right: Magic
# checks them against poly.1a, so they are POLY_W tall, and the diffusions move in from the
# rails so that mirrored rows' end caps stay POLY_S apart.
DECAP_ENDCAP = max(T.POLY_ENDCAP, T.POLY_W)
DECAP_N = (T.POLY_S / 2 + DECAP_ENDCAP, T.POLY_S / 2 + DECAP_ENDCAP + 0.42)     # (0.255, 0.675)
DECAP_P = (T.ROW_H - DECAP_N[0] - 0.78, T.ROW_H - DECAP_N[0])                   # (1.685, 2.465)
DECAP_LICON_Y = 1.095       # both gate contacts; each tab keeps POLY_S from the other gate
DECAP_SPLIT_Y = 1.38        # nsdm/psdm split, POLYCONT_PSDM_S above the gate contacts
DECAP_INSET = 0.02          # pads keep POLY_S/2 from the cell edge for mirrored neighbours


def decap(c):
    """pilar__decap_4: nmos gate to VPWR, pmos gate to VGND, sources/drains on their rails.

    The two gates are split in the poly-contact row: the nmos gate reaches a contact at the left
    column (tied up to the VPWR contacts), the pmos gate one at the right column (tied down to
    the VGND contacts). Poly pads are 0.08 wide left/right and 0.05 up/down here."""
    draw_frame(c)
    r = c.row(0)
    ns, ps = DECAP_N, DECAP_P
    r.rect("nsdm", 0, 0, c.width, DECAP_SPLIT_Y)
    r.rect("psdm", 0, DECAP_SPLIT_Y, c.width, T.ROW_H)
    e = T.NPC_LICON_ENC
    r.rect("npc", 0, DECAP_LICON_Y - e, c.width, DECAP_LICON_Y + T.LICON + e)
    c0 = T.DIFF_EDGE + HALF_LICON + T.LICON_DIFF_ENC[0] + DECAP_INSET
    c1 = c.width - c0
    gx0, gx1 = c0 + HALF_LICON + T.GATE_CONTACT_S, c1 - HALF_LICON - T.GATE_CONTACT_S
    n_li = [None, None]
    p_li = [None, None]
    for span, rail, lis in ((ns, "VGND", n_li), (ps, "VPWR", p_li)):
        diffusion(r, c0, c1, span)
        lis[:] = [contact(r, x, span, rail) for x in (c0, c1)]
    ex, ey = T.LICON_POLY_ENC[1], T.LICON_POLY_ENC[0]
    pad_y = (DECAP_LICON_Y - ey, DECAP_LICON_Y + T.LICON + ey)
    # nmos gate, tab up-left to its contact at column c0, li1 up to the VPWR contacts
    r.rect("poly", gx0, ns[0] - DECAP_ENDCAP, gx1, ns[1] + DECAP_ENDCAP)
    r.rect("poly", c0 - HALF_LICON - ex, ns[1] + T.POLY_DIFF_S, gx0 + T.POLY_W, pad_y[1])
    r.rect("licon1", c0 - HALF_LICON, DECAP_LICON_Y, c0 + HALF_LICON, DECAP_LICON_Y + T.LICON)
    r.rect("li1", c0 - T.LI_W / 2, DECAP_LICON_Y - T.LI_LICON_ENC[1], c0 + T.LI_W / 2, p_li[0][0])
    # pmos gate, tab down-right to its contact at column c1, li1 down to the VGND contacts
    r.rect("poly", gx0, ps[0] - DECAP_ENDCAP, gx1, ps[1] + DECAP_ENDCAP)
    r.rect("poly", gx1 - T.POLY_W, pad_y[0], c1 + HALF_LICON + ex, ps[0] - T.POLY_DIFF_S)
    r.rect("licon1", c1 - HALF_LICON, DECAP_LICON_Y, c1 + HALF_LICON, DECAP_LICON_Y + T.LICON)
    r.rect("li1", c1 - T.LI_W / 2, n_li[1][1], c1 + T.LI_W / 2,
           DECAP_LICON_Y + T.LICON + T.LI_LICON_ENC[1])
