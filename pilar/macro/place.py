"""Tiled placement of the macro: rows filled left to right by rule, no coordinate typed by hand.

Rows (bottom up): word w on row pair w (pilar_dbl, all R0: VGND at both outer rails, VPWR in
the middle; stacked pairs share their VGND rail); then four single rows (pilar_row), R0 and MX
alternating so that the first one's VGND is the last pair's top rail. Every row starts and ends
with a power column (pilar__fill_8, where the generator draws the VPWR / VGND via stacks up to
the met4 straps). Taps (pilar__tap_1) follow the DRC arrays' rule (pilar/layout/arrays.py): at
most two wide cells between taps, the second mirrored left-right. Each row is padded to the
widest row with fill cells. cmp4_1 carries its own taps.
"""
from pilar import cells as C
from pilar.cells import ROW_H, TRACK
from pilar.macro import netlist as N

TAP, POWER_COL = "pilar__tap_1", "pilar__fill_8"
FILLS = ("pilar__fill_8", "pilar__fill_4", "pilar__fill_2", "pilar__fill_1")


def width(cell):
    return C.get(cell).tracks          # in tracks


def groups():
    """Row contents (instance names in order, 'TAP' where a tap column goes)."""
    insts = {n: c for n, c, _ in N.instances()}

    def tapped(names, per=2):
        out = ["TAP"]
        for i in range(0, len(names), per):
            out += names[i:i + per] + ["TAP"]
        return out

    pairs = [tapped([f"l{w}_{b}" for b in range(N.BITS)] + [f"l{w}_p"]) for w in range(N.WORDS)]
    rows = [
        tapped([f"rp0_{k}" for k in range(4)] + [f"rp1_{k}" for k in range(4)]),
        tapped([f"rp2_{k}" for k in range(4)] + [f"rp3_{k}" for k in range(4)]),
        tapped([f"wp{k}" for k in range(4)]) + ["pdbuf", "inv_a0", "inv_a1", "inv_we"]
        + [f"{p}{w}" for w in range(N.WORDS) for p in ("sel", "en", "gba", "gbb")] + ["TAP"],
        ["TAP", "cmpl", "cmph", "TAP", "gt_inv", "gt_and", "gt_or", "eq_and", "eq_inv", "TAP"],
    ]
    return insts, pairs, rows


def placement():
    """[(name, cell, x_track, row, orient)] with orient R0, MX (flipped row), MY, R180, and
    the macro size in (tracks, rows). Row r's bottom edge is at r * ROW_H; a pair spans 2 rows."""
    insts, pairs, rows = groups()
    body = []          # (row index, height in rows, flipped, [items])
    for w, g in enumerate(pairs):
        body.append((2 * w, 2, False, g))
    r0 = 2 * len(pairs)
    for k, g in enumerate(rows):
        body.append((r0 + k, 1, k % 2 == 1, g))

    def cell_of(item):
        return TAP if item == "TAP" else insts[item]

    inner = max(sum(width(cell_of(i)) for i in g) for _, _, _, g in body)
    pw = width(POWER_COL)
    out, ntap, nfill = [], 0, 0
    for row, h, flip, g in body:
        x = 0

        def put(name, cell, mirror_y=False, rows=None):
            nonlocal x
            for i in range(rows or 1):
                o = ("MX" if (i % 2 == 1) ^ flip else "R0")
                if mirror_y:
                    o = {"R0": "MY", "MX": "R180"}[o]
                out.append((name if rows is None else f"{name}_{i}", cell, x, row + i, o))
            x += width(cell)

        per_row = h if C.get(TAP).rows == 1 else 1
        put(f"pwrl_{row}", POWER_COL, rows=h)
        wide = 0
        for item in g:
            if item == "TAP":
                put(f"tap_{ntap}", TAP, rows=h)
                ntap += 1
                wide = 0
            else:
                cell = insts[item]
                mirror = wide % 2 == 1
                out.append((item, cell, x, row, "MY" if mirror and not flip else
                            ("R180" if mirror else ("MX" if flip else "R0"))))
                x += width(cell)
                wide += 1
        gap = pw + inner - x
        for f in FILLS:
            while gap >= width(f):
                put(f"fill_{nfill}", f, rows=h)
                nfill += 1
                gap -= width(f)
        put(f"pwrr_{row}", POWER_COL, rows=h)
    nrows = body[-1][0] + 1
    return out, (inner + 2 * pw, nrows)


if __name__ == "__main__":
    pl, size = placement()
    print(size, size[0] * TRACK, size[1] * ROW_H)
    for p in pl:
        print(*p)
