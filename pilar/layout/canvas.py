"""Drawing surface for one PILAR cell, and the row template every cell shares.

A cell is one or two rows high. Row 0 is upright (VGND at its bottom edge); row 1 of a
double-height cell is row 0 mirrored about the middle VPWR rail, so VGND lies on both outer
edges. Generators draw in row-local coordinates (um, VGND edge at y=0) through `Canvas.row(i)`.
"""
import klayout.db as kdb

from pilar import tech as T

DBU = 0.001


def snap(v):
    """Round to the 0.005 um manufacturing grid (in dbu)."""
    step = round(T.GRID / DBU)
    return int(round(v / DBU / step)) * step


class Canvas:
    """A cell under construction: a klayout.db cell plus the declared size."""

    def __init__(self, layout, name, width, rows=1):
        if rows not in (1, 2):
            raise ValueError(f"{name}: a cell is 1 or 2 rows high, not {rows}")
        ntracks = width / T.TRACK
        if abs(ntracks - round(ntracks)) > 1e-6:
            raise ValueError(f"{name}: width {width} is not a multiple of {T.TRACK}")
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.width = width
        self.rows = rows
        self.height = rows * T.ROW_H
        self.pins = {}          # pin name -> layer name it was drawn on
        self.route_rounds = 0   # negotiation rounds the cell router ran for it (every seed tried)

    def _li(self, lname):
        return self.layout.layer(*T.LAYERS[lname])

    def rect(self, lname, x0, y0, x1, y1):
        box = kdb.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise ValueError(f"{self.name}: empty {lname} rectangle {x0},{y0},{x1},{y1}")
        self.cell.shapes(self._li(lname)).insert(box)

    def text(self, lname, s, x, y):
        self.cell.shapes(self._li(lname)).insert(kdb.Text(s, kdb.Trans(snap(x), snap(y))))

    def row(self, i):
        return RowView(self, i)


class RowView:
    """Row-local drawing: row 1 is mirrored about y = ROW_H of the cell."""

    def __init__(self, canvas, i):
        if i >= canvas.rows:
            raise ValueError(f"{canvas.name}: no row {i}")
        self.c = canvas
        self.i = i

    def y(self, v):
        return v if self.i == 0 else T.DBL_H - v

    def rect(self, lname, x0, y0, x1, y1):
        self.c.rect(lname, x0, self.y(y0), x1, self.y(y1))

    def text(self, lname, s, x, y):
        self.c.text(lname, s, x, self.y(y))

    def pin(self, name, lname, x0, y0, x1, y1):
        """A signal pin: the shape, a pin-purpose copy and a label (Magic makes it a port)."""
        self.rect(lname, x0, y0, x1, y1)
        self.rect(lname + ".pin", x0, y0, x1, y1)
        self.text(lname + ".label", name, (x0 + x1) / 2, (y0 + y1) / 2)
        self.c.pins[name] = lname


def draw_frame(c, body_pins=True, li_rails=True):
    """Boundary, sc area, met1 rails (li1 rails under them with mcons unless li_rails is
    False), power pins, and the nwell of every row."""
    w, h = c.width, c.height
    c.rect("prBoundary", 0, 0, w, h)
    c.rect("areaid.sc", 0, 0, w, h)
    rails = [(0.0, "VGND"), (T.ROW_H, "VPWR")] + ([(T.DBL_H, "VGND")] if c.rows == 2 else [])
    for y, net in rails:
        c.rect("met1", 0, y - T.RAIL_W / 2, w, y + T.RAIL_W / 2)
        c.rect("met1.pin", 0, y - T.RAIL_W / 2, w, y + T.RAIL_W / 2)
        c.text("met1.label", net, w / 2, y)
        if not li_rails:
            continue
        c.rect("li1", 0, y - T.LI_RAIL_W / 2, w, y + T.LI_RAIL_W / 2)
        for k in range(round(w / T.TRACK)):
            xc = T.TRACK * (k + 0.5)
            c.rect("mcon", xc - T.MCON / 2, y - T.MCON / 2, xc + T.MCON / 2, y + T.MCON / 2)
    c.pins.update(VGND="met1", VPWR="met1")
    # nwell: row-local [NWELL_Y0, ROW_H + NWELL_OVER]; in a double cell the two halves merge.
    for i in range(c.rows):
        r = c.row(i)
        r.rect("nwell", -T.NWELL_OVER, T.NWELL_Y0, w + T.NWELL_OVER, T.ROW_H + T.NWELL_OVER)
    if not body_pins:       # a tap ties VPB to VPWR and VNB to VGND: no pins of their own
        return
    # Body pins as the kit labels them: VPB on nwell, VNB on the p-substrate.
    c.rect("nwell.pin", w / 2 - 0.085, T.ROW_H - 0.085, w / 2 + 0.085, T.ROW_H + 0.085)
    c.text("nwell.label", "VPB", w / 2, T.ROW_H)
    c.text("pwell.label", "VNB", w / 2, 0.0)
    c.rect("pwell.pin", w / 2 - 0.085, -0.085, w / 2 + 0.085, 0.085)
    c.pins.update(VPB="nwell", VNB="pwell")


def draw_implants(r, x0, x1, npc=True):
    """Full-width nsdm (n row half) and psdm (p row half) over [x0, x1] of one row; npc strip."""
    r.rect("nsdm", x0, 0.0, x1, T.IMPL_SPLIT_Y)
    r.rect("psdm", x0, T.IMPL_SPLIT_Y, x1, T.ROW_H)
    if npc:
        r.rect("npc", x0, T.POLYCONT_Y0 - T.NPC_LICON_ENC, x1,
               T.POLYCONT_Y0 + T.LICON + T.NPC_LICON_ENC)
