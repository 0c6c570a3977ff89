"""Test placements for DRC: a cell between two taps, and an abutment array."""
import klayout.db as kdb

from pilar.cells import ROW_H, TRACK
from pilar.layers import LAYERS

TAP = "pilar__tap_1"


def _place(top, cell, x, y, mirror_x=False, mirror_y=False):
    """Place `cell` with its boundary's lower-left corner at (x, y) after mirroring:
    mirror_x flips top-bottom (MX, a flipped row), mirror_y flips left-right (MY)."""
    ly = top.layout()
    box = ly.cell(cell).bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    w, h = box.width(), box.height()
    x, y = round(x / ly.dbu), round(y / ly.dbu)
    if mirror_x and mirror_y:
        t = kdb.Trans(kdb.Trans.R180, kdb.Vector(x + w, y + h))
    elif mirror_x:
        t = kdb.Trans(kdb.Trans.M0, kdb.Vector(x, y + h))
    elif mirror_y:
        t = kdb.Trans(kdb.Trans.M90, kdb.Vector(x + w, y))
    else:
        t = kdb.Trans(kdb.Vector(x, y))
    top.insert(kdb.CellInstArray(ly.cell(cell).cell_index(), t))
    return w * ly.dbu


def _tap_column(top, x, nrows, flip_first=False):
    for i in range(nrows):
        _place(top, TAP, x, i * ROW_H, mirror_x=(i % 2 == 1) ^ flip_first)
    return TRACK


def tapped(layout, cell):
    """tap | cell | tap, on one row or one row pair."""
    c = layout.cell(cell.name)
    top = layout.create_cell(f"tapped__{cell.name}")
    x = _tap_column(top, 0, cell.rows)
    x += _place(top, cell.name, x, 0)
    _tap_column(top, x, cell.rows)
    return top


NEIGHBOUR = "pilar__inv_1"     # the single-height cell that double-height cells are mixed with


def array(layout, cell):
    """Three rows (single height, middle row flipped) or three row pairs (double height, the
    middle pair flipped top-bottom), each: tap, cell, cell mirrored left-right, tap, cell, tap.
    A row pair also holds a single-height cell in each of its rows, abutting the last cell.
    (The middle tap keeps wide cells within the latch-up tap distance.)"""
    top = layout.create_cell(f"array__{cell.name}")
    for k in range(3):
        y = k * cell.height
        flip = k == 1
        x = 0.0

        def taps(x):
            for i in range(cell.rows):
                _place(top, TAP, x, y + i * ROW_H,
                       mirror_x=(i % 2 == 1) ^ (flip and cell.rows == 1))
            return TRACK

        x += taps(x)
        for mirror_y in (False, True):
            x += _place(top, cell.name, x, y, mirror_x=flip, mirror_y=mirror_y)
        x += taps(x)
        x += _place(top, cell.name, x, y, mirror_x=flip)
        if cell.rows == 2:
            w = 0.0
            for i in range(2):
                w = _place(top, NEIGHBOUR, x, y + i * ROW_H, mirror_x=(i == 1))
            x += w
        taps(x)
    return top
