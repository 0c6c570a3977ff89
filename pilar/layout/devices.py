"""Transistor-level drawing helpers on the row template (row-local coordinates, um).

Columns: a diffusion strip holds contact columns at x = c, c + COL_PITCH, ... with a gate
centred between two neighbours. Poly contacts sit in the one row between the n and p
diffusions (POLYCONT_Y0); their li1 pad is horizontal (0.08 enclosure left and right).
"""
from pilar import tech as T

HALF_LICON = T.LICON / 2
GATE_OFFSET = HALF_LICON + T.GATE_CONTACT_S + T.POLY_W / 2     # contact centre to gate centre
DIFF_END = HALF_LICON + T.LICON_DIFF_ENC[0]                       # contact centre to diff end
LI_Y_MIN = T.LI_RAIL_W / 2 + T.LI_S                                # lowest li1 not on VGND


def ndiff_span(wn):
    if not T.DIFF_W <= wn <= T.WN_MAX + 1e-9:
        raise ValueError(f"nmos width {wn} outside [{T.DIFF_W}, {T.WN_MAX}]")
    return T.NDIFF_Y0, T.NDIFF_Y0 + wn


def pdiff_span(wp):
    if not T.DIFF_W <= wp <= T.WP_MAX + 1e-9:
        raise ValueError(f"pmos width {wp} outside [{T.DIFF_W}, {T.WP_MAX}]")
    return T.PDIFF_Y1 - wp, T.PDIFF_Y1


def diffusion(r, c_first, c_last, span):
    """A diffusion strip from contact column c_first to c_last (implant comes from the frame)."""
    r.rect("diff", c_first - DIFF_END, span[0], c_last + DIFF_END, span[1])


def licon_stack(r, x, y0, y1, enc):
    """As many licons as fit in [y0+enc, y1-enc], centred at x; returns their y extent."""
    n = int((y1 - y0 - 2 * enc + T.LICON_S) / (T.LICON + T.LICON_S) + 1e-9)
    if n < 1:
        raise ValueError(f"no room for a licon in [{y0}, {y1}]")
    span = n * T.LICON + (n - 1) * T.LICON_S
    y = (y0 + y1 - span) / 2
    first = y
    for _ in range(n):
        r.rect("licon1", x - HALF_LICON, y, x + HALF_LICON, y + T.LICON)
        y += T.LICON + T.LICON_S
    return first, first + span


def contact(r, x, span, to=None):
    """Diffusion contacts at column x with a vertical li1 strip; `to` = 'VGND'/'VPWR' runs the
    strip to that rail. Returns the li1 strip's (y0, y1)."""
    e = T.LICON_DIFF_ENC[1]
    lo, hi = span[0] + e, span[1] - e
    if to != "VGND":    # keep the li1 strip LI_S clear of the VGND li1 rail
        lo = max(lo, LI_Y_MIN + T.LI_LICON_ENC[1])
    if to != "VPWR":
        hi = min(hi, T.ROW_H - LI_Y_MIN - T.LI_LICON_ENC[1])
    ly0, ly1 = licon_stack(r, x, lo, hi, 0.0)
    y0, y1 = ly0 - T.LI_LICON_ENC[1], ly1 + T.LI_LICON_ENC[1]
    if to == "VGND":
        y0 = 0.0
    elif to == "VPWR":
        y1 = T.ROW_H
    r.rect("li1", x - T.LI_W / 2, y0, x + T.LI_W / 2, y1)
    return y0, y1


def gate(r, x, y0, y1):
    """Poly gate centred at x over [y0, y1] (the diffusion edges), with end caps."""
    r.rect("poly", x - T.POLY_W / 2, y0 - T.POLY_ENDCAP, x + T.POLY_W / 2, y1 + T.POLY_ENDCAP)


def poly_contact(r, x, y=T.POLYCONT_Y0, poly_x=None, npc=False):
    """Licon on poly at (x, y..y+LICON): poly pad (0.05 left/right, 0.08 up/down), horizontal
    li1 pad. poly_x widens the poly pad to reach a gate. Returns the li1 pad box."""
    ex, ey = T.LICON_POLY_ENC
    px0, px1 = x - HALF_LICON - ex, x + HALF_LICON + ex
    if poly_x:
        px0, px1 = min(px0, poly_x[0]), max(px1, poly_x[1])
    r.rect("poly", px0, y - ey, px1, y + T.LICON + ey)
    r.rect("licon1", x - HALF_LICON, y, x + HALF_LICON, y + T.LICON)
    li = (x - HALF_LICON - T.LI_LICON_ENC[1], y, x + HALF_LICON + T.LI_LICON_ENC[1], y + T.LICON)
    r.rect("li1", *li)
    if npc:     # cells without the frame's npc strip get a local one
        e = T.NPC_LICON_ENC
        r.rect("npc", x - HALF_LICON - e, y - e, x + HALF_LICON + e, y + T.LICON + e)
    return li


def mcon(r, x, y):
    """mcon centred at (x, y) with its met1 cover (0.06 left/right, 0.03 up/down)."""
    h = T.MCON / 2
    r.rect("mcon", x - h, y - h, x + h, y + h)
    r.rect("met1", x - h - T.M1_MCON_ENC[1], y - h - T.M1_MCON_ENC[0],
           x + h + T.M1_MCON_ENC[1], y + h + T.M1_MCON_ENC[0])


def via(r, x, y):
    """via centred at (x, y) with met1 and met2 covers (0.085 up/down, 0.055 left/right)."""
    h = T.VIA / 2
    r.rect("via", x - h, y - h, x + h, y + h)
    for lyr in ("met1", "met2"):
        r.rect(lyr, x - h - T.VIA_ENC[0], y - h - T.VIA_ENC[1],
               x + h + T.VIA_ENC[0], y + h + T.VIA_ENC[1])
