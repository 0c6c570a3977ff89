"""Placement of the macro by rule: rows of cells and horizontal routing channels, no coordinate
typed by hand.

Bottom up: a channel, word pair 0, a channel, pair 1, ... pair 3 (pilar_dbl, all R0: VGND on
both outer rails, VPWR in the middle), then the logic rows (pilar_row, all flipped, MX: VPWR
at the bottom, VGND at the top), each with a channel below it and the last one with a channel
above.

Why channels: pilar__dnul_1, pilar__xor3_1 and pilar__cmp4_1 leave no free horizontal track on
met1-met3 (their own wiring and met3 pins fill them), and met4 (vertical) is the one layer over
them that the router has, so every horizontal wire of the macro runs in a channel: met3 on its
0.68 um pitch, and met1 too where a channel is two pitches high. Channel heights are whole met3
pitches (Y_GRID = ROW_H / 4) so that every row keeps the met1 (0.34) and met3 (0.68) tracks the
cells were drawn on. Every row faces a channel with a rail of its own, so no two rows share a
rail or an nwell, and every row has its own taps. The logic rows are flipped so that every
channel has VGND on one side and VPWR on the other (no two nwells facing across a channel,
which would need a bridge or 1.27 um, nwell.2a) and so that the pins the gate-matrix cells have
next to their VGND edge (pilar__cmp4_1's A3, 0.155 um from it) face a channel whose other side
is the next row's VPWR rail rather than a latch pair's: OpenROAD left its only violations there
with the rows upright (a met3 jog beside A3, from the channel below).

Rows: every row starts and ends with a power column (pilar__fill_8, where pilar/macro/layout.py
draws the via stacks to the met4 straps). Between them a row is a sequence of clusters, each a
tap column, at most TAP_RUN tracks of cells, and a tap column (the taps' reach as the DRC arrays
check it: two latches between taps); a self-tapped cell (no VPB/VNB pins: pilar__cmp4_1) is a
cluster of its own. Within a cluster the cells alternate R0 / MY. Clusters are placed at the x
nearest their cells' targets (least squares, in order, no overlap) and the gaps are filled.

A cell's target x is the mean centre of the latches it shares a net with (a parity leaf sits
under the three latches it reads, a write leaf under the latches whose D it reads); a cell with
no latch neighbour takes the mean target of its logic neighbours (tree roots between their
leaves). The decode group (address inverters, word selects, enables and GATE buffers) is one
block at the boundary between the A and B halves of the GATE nets, where both halves' channel
wires start.
"""
from pilar import cells as C
from pilar.cells import ROW_H, TRACK
from pilar.macro import netlist as N

TAP, POWER_COL = "pilar__tap_1", "pilar__fill_8"
FILLS = ("pilar__fill_8", "pilar__fill_4", "pilar__fill_2", "pilar__fill_1")
Y_GRID = ROW_H / 4           # 0.68 um: the met3 pitch, twice the met1 pitch
# Channels, in Y_GRID. Below each word pair one pitch: that word's GATE nets G<w>A (bits 0-4)
# and G<w>B (bits 5-7 and parity) share its one met3 track end to end.
PAIR_CHANNEL = 1
# Below logic row 0, 1, 2, 3 and above row 3: the logic's horizontal wires (tree inputs, the
# decode's address and enable nets, the comparator's inputs); two pitches where a row has
# the most of them.
LOGIC_CHANNELS = (2, 1, 2, 1, 1)
TAP_RUN = 2 * C.get(N.LATCH).tracks     # tracks of cells between two tap columns at most
LOGIC_FLIP = True                        # logic rows MX (see above)


def width(cell):
    return C.get(cell).tracks          # in tracks


def self_tapped(cell):
    return "VPB" not in C.get(cell).power


def groups():
    """Named groups of logic instances (each row below is a list of groups)."""
    g = {f"parity {w}": [f"rp{w}_{k}" for k in range(4)] for w in range(N.WORDS)}
    g["write"] = [f"wp{k}" for k in range(4)] + ["pdbuf"]
    g["decode"] = ["inv_a0", "inv_a1", "inv_we"] + [f"{p}{w}" for w in range(N.WORDS)
                                                    for p in ("sel", "en", "gba", "gbb")]
    g["compare"] = ["cmpl", "cmph", "gt_inv", "gt_and", "gt_or", "eq_and", "eq_inv"]
    return g


# Logic rows bottom up. Write and decode sit next to the word pairs (the D, address and GATE
# nets are the longest verticals), the parity trees above them, the compare (16 inputs from
# words 0 and 1, two outputs) on top.
LOGIC_ROWS = (("write", "decode"), ("parity 0", "parity 1"), ("parity 2", "parity 3"), ("compare",))


def latch_columns():
    """Word pair contents left to right: [(instance of word w, bit index or 'p')] per pair,
    'TAP' between every two latches (the DRC arrays' rule)."""
    pairs = []
    for w in range(N.WORDS):
        names = [f"l{w}_{b}" for b in range(N.BITS)] + [f"l{w}_p"]
        row = ["TAP"]
        for i in range(0, len(names), 2):
            row += names[i:i + 2] + ["TAP"]
        pairs.append(row)
    return pairs


def _inner():
    """Tracks between the power columns: the widest word pair."""
    return max(sum(width(TAP if i == "TAP" else N.LATCH) for i in p) for p in latch_columns())


def _targets(latch_x):
    """Target x (um, cell centre) of every logic instance, by the rule of the module doc."""
    insts = {n: (c, pins) for n, c, pins in N.instances()}
    on_net = {}
    for n, (c, pins) in insts.items():
        for net in pins.values():
            on_net.setdefault(net, set()).add(n)
    nbrs = {n: set().union(*(on_net.get(net, set()) for net in pins.values())) - {n}
            for n, (c, pins) in insts.items()}
    logic = [n for n in insts if n not in latch_x]
    t = {}
    for n in logic:
        lx = [latch_x[m] for m in nbrs[n] if m in latch_x]
        if lx:
            t[n] = sum(lx) / len(lx)
    free = [n for n in logic if n not in t]
    for _ in range(50):          # mean of the logic neighbours, to a fixed point
        for n in free:
            xs = [t[m] for m in nbrs[n] if m in t]
            if xs:
                t[n] = sum(xs) / len(xs)
    # the decode block: between the last latch of a G<w>A net and the first of its G<w>B
    gate = {pins["GATE"]: [] for n, c, pins in N.instances() if c == N.LATCH}
    for n, c, pins in N.instances():
        if c == N.LATCH:
            gate[pins["GATE"]].append(latch_x[n])
    mid = (max(gate["G0A"]) + min(gate["G0B"])) / 2
    for n in groups()["decode"]:
        t[n] = mid
    missing = [n for n in logic if n not in t]
    if missing:
        raise ValueError(f"no target for {missing}: not connected to any placed cell")
    return t


def _clusters(cells, targets):
    """Cells in target order cut into clusters (see the module doc)."""
    order = sorted(cells, key=lambda n: targets[n])       # stable: a group keeps its order
    insts = {n: c for n, c, _ in N.instances()}
    out = []
    for n in order:
        c = insts[n]
        cur = out[-1] if out else None
        if (cur is None or self_tapped(c) or self_tapped(insts[cur[0]])
                or sum(width(insts[m]) for m in cur) + width(c) > TAP_RUN
                or (targets[n] - targets[cur[0]]) > TAP_RUN * TRACK):
            out.append([n])
        else:
            cur.append(n)
    return out


def legalize(widths, targets, lo, hi, cost=None):
    """Integer left edges, in order and without overlap, within [lo, hi]: the least squared
    distance to the targets (left edges, in tracks) plus cost(k, x) for item k at x (exact,
    by dynamic programming over the positions)."""
    n = len(widths)
    if sum(widths) > hi - lo:
        raise ValueError(f"row needs {sum(widths)} tracks, has {hi - lo}")
    inf = float("inf")
    best = []                 # best[k][x]: least cost of items 0..k with item k at x
    for k in range(n):
        row = [inf] * (hi + 1)
        run = inf             # min of best[k-1][x'] for x' <= x - widths[k-1]
        for x in range(lo, hi - widths[k] + 1):
            if k:
                xp = x - widths[k - 1]
                if xp >= lo:
                    run = min(run, best[k - 1][xp])
                if run == inf:
                    continue
            c = (x - targets[k]) ** 2 + (cost(k, x) if cost else 0) + (run if k else 0)
            row[x] = c
        best.append(row)
    x = min(range(lo, hi + 1), key=lambda v: best[-1][v])
    if best[-1][x] == inf:
        raise ValueError("no legal positions")
    out = [x]
    for k in range(n - 1, 0, -1):        # walk back: the best predecessor that fits
        lim = out[-1] - widths[k - 1]
        out.append(min(range(lo, lim + 1), key=lambda v: best[k - 1][v]))
    return out[::-1]


# A met3 pin of a cell in a logic row is reached from the met4 above it by a via3 whose met4
# pad (0.33 um) keeps 0.30 um from a met4 wire on a neighbouring track only if the via sits
# within VIA_TRACK_OFF of a track (0.92 - 0.165 - 0.15 - 0.30); a pin without such a spot
# blocks two met4 tracks, and OpenROAD reached such pins by met3 jogs that broke met3.2
# (pilar__cmp4_1's A3, 0.34 um off its tracks). Clusters take the x parity (met4 tracks are two
# placement tracks apart) that leaves the fewest such pins, at PIN_COST squared tracks each.
M4_OFFSET, M4_PITCH = 0.46, 0.92
VIA_TRACK_OFF = 0.305
VIA_HALF = 0.16               # half the met3 a via3 needs along x (0.20 cut, 0.06 enclosure)
PIN_COST = 100
_PINS = {}


def met3_pins(cell):
    """[[(x0, x1)] per met3 pin of the cell (every rect of it)], from lib/pilar.lef."""
    if not _PINS:
        from pilar.views.lef import parse
        lef = C.ROOT / "lib" / "pilar.lef"
        for name, m in parse(lef).items():
            _PINS[name] = [[(r[0], r[2]) for layer, r in rects if layer == "met3"]
                           for pin, rects in m["pins"].items() if pin not in C.POWER_PINS]
    return [p for p in _PINS.get(cell, []) if p]


def blocking_pins(cell, x_track, mirrored):
    """How many met3 pins of `cell` at x_track (MY or R180 if mirrored) have no via spot
    within VIA_TRACK_OFF of a met4 track."""
    w = C.get(cell).width
    n = 0
    for rects in met3_pins(cell):
        ok = False
        for x0, x1 in rects:
            if mirrored:
                x0, x1 = w - x1, w - x0
            a, b = x_track * TRACK + x0 + VIA_HALF, x_track * TRACK + x1 - VIA_HALF
            if a > b:
                continue
            k = round((a - M4_OFFSET) / M4_PITCH)
            for kk in (k - 1, k, k + 1, k + 2):
                t = M4_OFFSET + kk * M4_PITCH
                if a - VIA_TRACK_OFF <= t <= b + VIA_TRACK_OFF:
                    ok = True
        n += not ok
    return n


def bands():
    """Bottom up: [("channel", height) | ("pair", w, items) | ("row", k, items)] with heights
    in Y_GRID; items of a pair are latch names and 'TAP', of a row logic instance names."""
    if len(LOGIC_CHANNELS) != len(LOGIC_ROWS) + 1:
        raise ValueError(f"LOGIC_CHANNELS has {len(LOGIC_CHANNELS)} heights: it needs one per "
                         f"logic row ({len(LOGIC_ROWS)}) and one above the last")
    bad = [h for h in (PAIR_CHANNEL,) + tuple(LOGIC_CHANNELS) if not isinstance(h, int) or h < 0]
    if bad:
        raise ValueError(f"channel heights are whole met3 pitches (Y_GRID), not {bad}")
    g = groups()
    unknown = [name for row in LOGIC_ROWS for name in row if name not in g]
    if unknown:
        raise ValueError(f"LOGIC_ROWS names unknown groups {unknown} (groups: {sorted(g)})")
    in_rows = [n for row in LOGIC_ROWS for name in row for n in g[name]]
    logic = [n for n, c, _ in N.instances() if c != N.LATCH]
    twice = sorted({n for n in in_rows if in_rows.count(n) > 1})
    left = [n for n in logic if n not in in_rows]
    if twice or left:
        raise ValueError(f"every logic instance in exactly one row: twice {twice}, in none {left}")
    out = []
    for w, items in enumerate(latch_columns()):
        out += [("channel", PAIR_CHANNEL), ("pair", w, items)]
    for k, row in enumerate(LOGIC_ROWS):
        out += [("channel", LOGIC_CHANNELS[k]), ("row", k, [n for name in row for n in g[name]])]
    out.append(("channel", LOGIC_CHANNELS[len(LOGIC_ROWS)]))
    return out


def _orient(flip_x, mirror_y):
    return {(False, False): "R0", (False, True): "MY", (True, False): "MX", (True, True): "R180"}[
        (flip_x, mirror_y)]


def layout():
    """(placement, rows, size): placement [(name, cell, x_track, y_um, orient)] with orient R0,
    MX (flipped top-bottom), MY (left-right) or R180 and (x, y) the lower-left corner after
    orienting; rows [(y_um, orient of the single row, kind)] for every single row, bottom up;
    size (tracks, height_um)."""
    insts = {n: c for n, c, _ in N.instances()}
    pw = width(POWER_COL)
    inner = _inner()
    cols = inner + 2 * pw
    pl, rows = [], []
    ntap, nfill = 0, 0
    y = 0                                  # in Y_GRID
    latch_x = {}

    def put(name, cell, x, yg, h, orient="R0"):
        """A single-height cell over h rows (R0, then MX alternating), or one cell."""
        if C.get(cell).rows == h or h == 1:
            pl.append((name, cell, x, round(yg * Y_GRID, 3), orient))
            return
        for i in range(h):
            o = "MX" if i % 2 else "R0"
            pl.append((f"{name}_{i}", cell, x, round((yg + 4 * i) * Y_GRID, 3), o))

    def fill(x, x1, yg, h, flip=False):
        nonlocal nfill
        for f in FILLS:
            while x1 - x >= width(f):
                put(f"fill_{nfill}", f, x, yg, h, _orient(flip, False))
                nfill += 1
                x += width(f)
        return x

    for band in bands():
        if band[0] == "channel":
            y += band[1]
            continue
        kind, k, items = band
        h = 2 if kind == "pair" else 1
        flip = kind == "row" and LOGIC_FLIP
        yname = f"{kind}{k}"
        put(f"pwrl_{yname}", POWER_COL, 0, y, h, _orient(flip, False))
        if kind == "pair":
            x = pw
            for i, item in enumerate(items):
                if item == "TAP":
                    put(f"tap_{ntap}", TAP, x, y, h)
                    ntap += 1
                    x += width(TAP)
                else:
                    # the second latch between two taps mirrored left-right (the arrays' rule)
                    mirror = items[i - 1] != "TAP"
                    put(item, N.LATCH, x, y, h, _orient(False, mirror))
                    latch_x[item] = (x + width(N.LATCH) / 2) * TRACK
                    x += width(N.LATCH)
            x = fill(x, pw + inner, y, h)
        else:
            targets = _targets(latch_x)
            cl = _clusters(items, targets)
            wid = [2 * width(TAP) + sum(width(insts[n]) for n in c) for c in cl]
            # the cluster's left edge that puts its cells' mean centre on their mean target
            tl = []
            for c, wd in zip(cl, wid):
                t = sum(targets[n] for n in c) / len(c) / TRACK
                tl.append(t - wd / 2)

            def cost(k, x, cl=cl):
                n, xx = 0, x + width(TAP)
                for i, m in enumerate(cl[k]):
                    n += blocking_pins(insts[m], xx, i % 2 == 1 and len(cl[k]) > 1)
                    xx += width(insts[m])
                return PIN_COST * n
            try:
                lefts = legalize(wid, tl, pw, pw + inner, cost)
            except ValueError as e:
                raise ValueError(f"logic row {k} ({', '.join(LOGIC_ROWS[k])}): {e}") from None
            x = pw
            tap_end = None
            for c, left in zip(cl, lefts):
                x = fill(x, left, y, h, flip)
                for i, n in enumerate([TAP] + c + [TAP]):
                    if n == TAP and i == 0 and x == tap_end:
                        # abutting the previous cluster, whose closing tap serves this one too
                        x = fill(x, x + width(TAP), y, h, flip)
                    elif n == TAP:
                        put(f"tap_{ntap}", TAP, x, y, h, _orient(flip, False))
                        ntap += 1
                        x += width(TAP)
                    else:
                        put(n, insts[n], x, y, h, _orient(flip, i % 2 == 0 and len(c) > 1))
                        x += width(insts[n])
                tap_end = x
            x = fill(x, pw + inner, y, h, flip)
        put(f"pwrr_{yname}", POWER_COL, pw + inner, y, h, _orient(flip, False))
        for i in range(h):
            rows.append((round((y + 4 * i) * Y_GRID, 3), "MX" if (i % 2 == 1) ^ flip else "R0", kind))
        y += 4 * h
    placed = {n for n, *_ in pl}
    lost = [n for n in insts if n not in placed]
    if lost:
        raise ValueError(f"instances not placed: {lost}")
    return pl, rows, (cols, round(y * Y_GRID, 3))


def placement():
    """[(name, cell, x_track, y_um, orient)] and the macro size (tracks, height um)."""
    pl, _, size = layout()
    return pl, size


def size_um():
    _, _, (cols, h) = layout()
    return round(cols * TRACK, 3), h


def rails():
    """{y_um: net} of every met1 rail: a single row R0 has VGND at its bottom and VPWR at its
    top, MX the other way round; rows that abut must agree on the rail they share."""
    _, rows, _ = layout()
    out = {}
    for y, o, _ in rows:
        for yy, net in ((y, "VGND" if o == "R0" else "VPWR"),
                        (round(y + ROW_H, 3), "VPWR" if o == "R0" else "VGND")):
            if out.setdefault(yy, net) != net:
                raise ValueError(f"rows meeting at y = {yy} um want {out[yy]} and {net} on their rail")
    return dict(sorted(out.items()))


def channels():
    """[(y0_um, y1_um)] of every routing channel, bottom up."""
    out, y = [], 0
    for b in bands():
        h = b[1] if b[0] == "channel" else 4 * (2 if b[0] == "pair" else 1)
        if b[0] == "channel":
            out.append((round(y * Y_GRID, 3), round((y + h) * Y_GRID, 3)))
        y += h
    return out


if __name__ == "__main__":
    pl, rows, (cols, h) = layout()
    print(f"{cols} tracks x {h} um = {cols * TRACK:.2f} x {h:.2f} um")
    byy = {}
    for n, c, x, y, o in pl:
        byy.setdefault(y, []).append((x, n, c.replace("pilar__", ""), o))
    for y in sorted(byy):
        print(y, " ".join(f"{x}:{n}/{o}" for x, n, c, o in sorted(byy[y])
                          if not n.startswith(("fill", "tap", "pwr"))))
