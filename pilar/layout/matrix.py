"""Gate-matrix generator for transistor-level cells (the latch family): devices on a regular
column grid, every connection routed on met1/met2 by a small grid router.

A half-row (one row of a cell, upright or mirrored) is a list of slots, alternating contact
slots and gate slots, SLOT apart (contact to gate), starting and ending with a contact:

  contact slot  ("net_n", "net_p")   a diffusion contact with its li1 strip; "VGND"/"VPWR" run to
                                     the rail. "." = diffusion continues, no contact (a series
                                     junction); None = no diffusion on that side.
  gate slot     ("gate_n", "gate_p") the nmos / pmos gate nets; None = no device on that side;
                                     "~" = diffusion passes with no gate (spacing for pads).

Template (row-local, um): nmos 0.42 wide, pmos 0.69 wide, so that a gate whose nmos and pmos
nets differ (a split gate) has room for two poly contacts one above the other: a nmos gate
contacts at the LOW level, a pmos gate at the HIGH level, a through gate at either. Two gate
contacts on one level must be two gate pitches apart.

Routing: met1 on four levels per half-row (n contacts, low pads, high pads, p contacts), met2
anywhere on the same grid; met1 cannot cross a rail, met2 can. mcons sit on li1 strips and
pads; vias where a route changes layer. Grid occupancy keeps every spacing rule (see Router).
"""
import heapq
import math

import klayout.db as kdb
import random

from pilar import tech as T
from pilar.layout.canvas import draw_frame
from pilar.layout.devices import HALF_LICON, licon_stack

SLOT = T.COL_PITCH / 2                       # 0.215: contact slot to gate slot
X0 = T.DIFF_EDGE + HALF_LICON + T.LICON_DIFF_ENC[0]       # first slot, 0.26
NDIFF = (T.NDIFF_Y0, T.NDIFF_Y0 + 0.42)      # (0.235, 0.655)
LOW = NDIFF[1] + T.POLYCONT_DIFF_S           # 0.845: nmos-gate licon bottom
PAD_EY = T.LICON_POLY_ENC[1]                 # poly pad: 0.08 above/below the licon
PAD_EX = T.LICON_POLY_ENC[0]                 # 0.05 left/right
HIGH = LOW + T.LICON + 2 * PAD_EY + T.POLY_S  # 1.385: pmos-gate licon bottom
SPLIT_Y = HIGH + T.LICON + T.POLYCONT_PSDM_S + 0.005       # 1.67 nsdm/psdm split
PDIFF = (SPLIT_Y + T.DIFF_IMPL_ENC, T.PDIFF_Y1)            # (1.795, 2.485)
NPC = (LOW - T.NPC_LICON_ENC, HIGH + T.LICON + T.NPC_LICON_ENC)
LI_MIN = T.LI_RAIL_W / 2 + T.LI_S            # li1 not on a rail stays this far from the edges

# met1 levels (row-local y of mcon centres): n contacts, low pads, high pads, p contacts.
# Pins on the contact levels get a narrow, tall met1 pad (0.06 enclosure up/down) so that a
# via two slots away still clears them; pins on the pad levels a wide, flat one.
PAD_WIDE = (T.MCON + 2 * T.M1_MCON_ENC[1], T.MCON + 2 * T.M1_MCON_ENC[0])   # 0.29 x 0.23
PAD_TALL = PAD_WIDE[::-1]                                                   # 0.23 x 0.29
LONE_PAD_W = 0.37            # a net with one pin has only its pad: 0.37 x 0.23 meets met1.6
VIA_PAD = (T.VIA + 2 * T.VIA_ENC[1], T.VIA + 2 * T.VIA_ENC[0])            # 0.32 x 0.26
LEVELS = (T.RAIL_W / 2 + T.M1_S + PAD_TALL[1] / 2,             # 0.525: tall pad clears the rail
          LOW + T.LICON / 2, HIGH + T.LICON / 2,                # 0.93, 1.47
          HIGH + T.LICON / 2 + VIA_PAD[1] / 2 + T.M1_S + PAD_TALL[1] / 2)   # 1.885
CONTACT_LEVELS = (0, 3)
WIRE = T.M1_W                                # route width, met1 and met2
# met2-only tracks (no vias, no met1): below the lowest level and above the highest one,
# M2_S clear of a via's met2 pad.
M2_ONLY = (LEVELS[0] - VIA_PAD[1] / 2 - T.M1_S - WIRE / 2,               # 0.185
           LEVELS[3] + VIA_PAD[1] / 2 + T.M1_S + WIRE / 2)               # 2.245


def level_table(rows):
    """Every routing level of a cell, upwards in y: (y, half, k) with k the met1 level of that
    half-row (0..3), or None for a met2-only track."""
    out = []
    for half in range(rows):
        local = [(y, k) for k, y in enumerate(LEVELS)] + [(y, None) for y in M2_ONLY]
        for y, k in local:
            out.append((y if half == 0 else T.DBL_H - y, half, k))
    if rows == 2:
        out.append((T.ROW_H, None, None))          # over the middle VPWR rail, met2 only
    return sorted(out)


class MatrixError(ValueError):
    pass


def _check_halves(name, halves):
    for h, slots in enumerate(halves):
        if not slots:
            continue
        if len(slots) % 2 == 0:
            raise MatrixError(f"{name} half {h}: slots must alternate contact/gate and end on a contact")
        for i in range(1, len(slots), 2):
            for side in (0, 1):
                g = slots[i][side]
                if g not in (None, "~"):
                    for j in (i - 1, i + 1):
                        if slots[j][side] is None:
                            raise MatrixError(f"{name} half {h} slot {i}: gate {g} has no diffusion at slot {j}")


def _pad_levels(name, slots, flex=False):
    """Pad levels per gate slot: {i: {"low": net, "high": net}}; through gates alternate.
    flex: a gate on one side only (the other side None or '~') alternates like a through gate
    (its poly runs past the other diffusion's pad level, clear of it), and a through gate of
    the same net as the through gate two slots left shares its pad through a poly bar
    ({"bar": level}); otherwise an nmos-only gate takes the low level and a pmos-only one the
    high level."""
    pads = {}
    for i in range(1, len(slots), 2):
        gn, gp = (g if g not in (None, "~") else None for g in slots[i])
        if gn is None and gp is None:
            continue
        if gn == gp or (flex and (gn is None) != (gp is None)):
            through = gn == gp           # a one-sided gate's poly stops short of the other
            gn = gn or gp                # pad level: it cannot take a bar
            prev = pads.get(i - 2, {})
            if flex and through and i >= 2 and slots[i - 2] == (gn, gn) and len(prev) == 1 \
                    and "bar" not in prev and list(prev.values()) == [gn]:
                # the same net as the gate before: a poly bar at that gate's pad level joins
                # them (no pad of its own); the next gate alternates from the bar's level
                pads[i] = {"bar": list(prev)[0]}
                continue
            if "bar" in prev:
                prev = {prev["bar"]: None}
            lvl = "high" if "low" in prev else "low"
            pads[i] = {lvl: gn}
        else:
            pads[i] = {k: v for k, v in (("low", gn), ("high", gp)) if v}
        for lvl in pads[i]:
            if lvl in pads.get(i - 2, {}):
                raise MatrixError(f"{name}: gate slots {i - 2} and {i} both need a {lvl} contact; "
                                  "put a '~' gate slot between them")
    return pads


def spread(slots, flex=False):
    """Insert a spacer ('~' gate, '.' contact) wherever two gate contacts would share a level
    two slots apart; the spacer lengthens the diffusion of the contact before it."""
    out = list(slots)
    i = 1
    while i < len(out):
        try:
            _pad_levels("", out[:i + 1], flex)
        except MatrixError:
            c = out[i - 1]
            out[i:i] = [tuple("~" if v is not None else None for v in c),
                        tuple("." if v is not None else None for v in c)]
        i += 2
    return out


def join(*programs):
    """Concatenate slot programs; a shared end contact is merged, different ones are
    separated by a diffusion break (three empty slots)."""
    out = list(programs[0])
    for p in programs[1:]:
        if out[-1] == p[0]:
            out += list(p[1:])
        else:
            out += [(None, None)] * 3 + list(p)
    return out


WMIN = 0.36                 # diff/tap.2: a standard cell's transistors are at least 0.36 wide


def diff_spans(wn=None, wp=None):
    """nmos and pmos diffusion spans; a narrower device keeps the edge next to the pad levels
    (nmos top, pmos bottom), so pads and levels never move."""
    if wn is not None and not WMIN - 1e-9 <= wn <= NDIFF[1] - NDIFF[0] + 1e-9:
        raise MatrixError(f"nmos width {wn} outside [{WMIN}, {NDIFF[1] - NDIFF[0]:.2f}]")
    if wp is not None and not WMIN - 1e-9 <= wp <= PDIFF[1] - PDIFF[0] + 1e-9:
        raise MatrixError(f"pmos width {wp} outside [{WMIN}, {PDIFF[1] - PDIFF[0]:.2f}]")
    return (NDIFF if wn is None else (NDIFF[1] - wn, NDIFF[1]),
            PDIFF if wp is None else (PDIFF[0], PDIFF[0] + wp))


def draw_half(r, slots, pads, name, wn=None, wp=None):
    """Diffusion, contacts, gates and pads of one half-row. Returns the pin nodes:
    {net: [(slot, level)]} with level 0..3 as in LEVELS. wn / wp: device widths other than
    the template's (WMIN up to 0.42 / 0.69), for sizing."""
    pins = {}
    nd, pd = diff_spans(wn, wp)
    x = lambda i: X0 + i * SLOT
    r.rect("nsdm", 0, 0, r.c.width, SPLIT_Y)
    r.rect("psdm", 0, SPLIT_Y, r.c.width, T.ROW_H)
    r.rect("npc", 0, NPC[0], r.c.width, NPC[1])
    for side, span, lvl in ((0, nd, 0), (1, pd, 3)):
        # diffusion runs: maximal slot ranges whose contacts and gates all have this side
        i = 0
        while i < len(slots):
            if slots[i][side] is None:
                i += 1
                continue
            j = i
            while j + 2 < len(slots) and slots[j + 1][side] is not None and slots[j + 2][side] is not None:
                j += 2
            if j == i:
                raise MatrixError(f"{name}: lone contact at slot {i} side {side}")
            r.rect("diff", x(i) - HALF_LICON - T.LICON_DIFF_ENC[0], span[0],
                   x(j) + HALF_LICON + T.LICON_DIFF_ENC[0], span[1])
            i = j + 2
        for i in range(0, len(slots), 2):
            net = slots[i][side]
            if net in (None, "."):
                continue
            e = T.LICON_DIFF_ENC[1]
            lo, hi = span[0] + e, span[1] - e
            rail = {"VGND": 0, "VPWR": 1}.get(net)
            if rail != 0 and side == 0:
                lo = max(lo, LI_MIN + T.LI_LICON_ENC[1])
            if rail != 1 and side == 1:
                hi = min(hi, T.ROW_H - LI_MIN - T.LI_LICON_ENC[1])
            l0, l1 = licon_stack(r, x(i), lo, hi, 0.0)
            y0, y1 = l0 - T.LI_LICON_ENC[1], l1 + T.LI_LICON_ENC[1]
            if rail is not None:
                if rail != side:
                    raise MatrixError(f"{name}: {net} contact on the wrong diffusion at slot {i}")
                y0, y1 = (0.0, y1) if side == 0 else (y0, T.ROW_H)
            else:
                pins.setdefault(net, []).append((i, lvl))
            r.rect("li1", x(i) - T.LI_W / 2, y0, x(i) + T.LI_W / 2, y1)
    for i in range(1, len(slots), 2):
        gn, gp = slots[i]
        gx0, gx1 = x(i) - T.POLY_W / 2, x(i) + T.POLY_W / 2
        bottom, top = NDIFF[0] - T.POLY_ENDCAP, PDIFF[1] + T.POLY_ENDCAP
        p = pads.get(i, {})
        if gn not in (None, "~") and gn == gp:
            r.rect("poly", gx0, bottom, gx1, top)
        else:
            if gn not in (None, "~"):           # up to its pad (high for a flex nmos-only gate)
                r.rect("poly", gx0, bottom, gx1, (HIGH if "high" in p and gp in (None, "~")
                                                  else LOW) + T.LICON + PAD_EY)
            if gp not in (None, "~"):
                r.rect("poly", gx0, (LOW if "low" in p and gn in (None, "~") else HIGH) - PAD_EY,
                       gx1, top)
        if "bar" in p:              # joined to the gate two slots left at its pad level
            y = LOW if p["bar"] == "low" else HIGH
            r.rect("poly", x(i - 2), y - PAD_EY, gx1, y + T.LICON + PAD_EY)
            continue
        for lvl, net in p.items():
            y = LOW if lvl == "low" else HIGH
            r.rect("poly", x(i) - HALF_LICON - PAD_EX, y - PAD_EY, x(i) + HALF_LICON + PAD_EX,
                   y + T.LICON + PAD_EY)
            r.rect("licon1", x(i) - HALF_LICON, y, x(i) + HALF_LICON, y + T.LICON)
            r.rect("li1", x(i) - HALF_LICON - T.LI_LICON_ENC[1], y,
                   x(i) + HALF_LICON + T.LI_LICON_ENC[1], y + T.LICON)
            pins.setdefault(net, []).append((i, 1 if lvl == "low" else 2))
    return pins


# ---------------------------------------------------------------------------------------------
# Router. Nodes: (layer, slot, level); layer 1 = met1, 2 = met2; levels are numbered upwards
# in y over the whole cell (4 per half-row). Spacing by occupancy: two nets never sit on
# neighbouring slots of one level and layer (pads 0.29 wide, 0.215 apart), and a via (0.32
# wide pads on both layers) keeps other nets two slots away on its level.


# step costs (met2 along a level costs 1): met1 along a pin level blocks pins, keep it short
M1_ALONG, M1_UP, M2_UP, M3_UP, M3_ALONG, VIA_COST = 3.0, 1.5, 2.0, 1.0, 1.5, 2.0
VIA2 = 0.2
VIA2_M2_PAD = (VIA2 + 2 * 0.085, VIA2 + 2 * 0.04)     # via2.4a: met2 0.085 on one pair of sides
VIA2_M3_PAD = VIA2 + 2 * 0.065                        # met3.4
M3_AREA = 0.24
M3_W = VIA2_M3_PAD      # met3 wires as wide as the via2 pads: no 0.015 ledges to make notches
M3_S = 0.3
SPACE = {1: T.M1_S, 2: T.M1_S, 3: M3_S}               # met2 spacing = met1's 0.14
SPACE_FAR = {k: v + 1e-6 for k, v in SPACE.items()}   # farther than this along x or y: no hit
VERBOSE = False
TRIES = 8                  # routing restarts (seeds) before a cell is declared unroutable
HIST_STEP, PRES_GROW = 1.0, 1.15
M3_GROW = 0.07     # met3 bars grow at most this much at each end to meet M3_AREA


def _box(x, y, w, h):
    return (x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def _gap(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return (dx * dx + dy * dy) ** 0.5


class Router:
    """Negotiated-congestion maze router (PathFinder) on the slot x level grid. Every net is
    routed by A*; each step's metal (wire, via pads) is checked against the metal already
    placed, as rectangles, with the layer's spacing: pins of other nets are hard obstacles, other
    routes cost more each round (present and history cost) until nothing conflicts.

    Layers: met1 on the pin levels of a half-row, met2 along and across levels, met3 (the
    vertical layer) up and down. Pins are fixed and never given up."""

    def __init__(self, nslots, levels, pins, pin_boxes):
        self.nslots, self.levels = nslots, levels
        self.nlev = len(levels)
        self.pins = pins                                   # net -> [(slot, level)]
        self.land = set()          # nets that must also reach met3 (a landing for a block router)
        self.rounds = 0            # negotiation rounds of the last route()
        m1 = [i for i, (_, half, k) in enumerate(levels) if k is not None]
        self.m1_next = {i: [j for j in m1 if levels[j][1] == levels[i][1]
                            and abs(levels[j][2] - levels[i][2]) == 1] for i in m1}
        self.hard = {}                                     # (layer, slot) -> [(box, net)]
        for net, boxes in pin_boxes.items():
            for s, box in boxes:
                self.hard.setdefault((1, s), []).append((box, net))

    def m3_level(self, l):
        """met3 (0.3 wide, 0.33 pads) keeps off the outermost tracks, near the cell's edges."""
        return 0 < l < self.nlev - 1

    def xy(self, s, l):
        return X0 + s * SLOT, self.levels[l][0]

    def _moves(self, node):
        layer, s, l = node
        for ds in (-1, 1):
            lo, hi = (1, self.nslots - 2) if layer == 3 else (0, self.nslots - 1)
            if layer == 3 and not self.m3_level(l):
                continue
            if lo <= s + ds <= hi:
                yield (layer, s + ds, l), {1: M1_ALONG, 2: 1.0, 3: M3_ALONG}[layer]
        for dl in (-1, 1):
            if layer == 3 and not self.m3_level(l + dl):
                continue
            if 0 <= l + dl < self.nlev and layer in (2, 3):
                yield (layer, s, l + dl), M2_UP if layer == 2 else M3_UP
        if layer == 1:
            for m in self.m1_next[l]:
                yield (1, s, m), M1_UP
        if self.levels[l][2] is not None and layer in (1, 2):
            yield (3 - layer, s, l), VIA_COST                   # via1 on met1 levels
        if layer == 2 and 1 <= s < self.nslots - 1 and self.m3_level(l):
            yield (3, s, l), VIA_COST                           # met3 stays off the cell edges
        if layer == 3:
            yield (2, s, l), VIA_COST

    def shapes(self, a, b):
        """Metal of a step a -> b: [(layer, slot, box)]."""
        (xa, ya), (xb, yb) = self.xy(a[1], a[2]), self.xy(b[1], b[2])
        if a[0] == b[0]:
            w = M3_W if a[0] == 3 else WIRE
            box = (min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)
            if a[0] == 3:                      # room for the min-area extension
                box = (box[0], box[1] - M3_GROW, box[2], box[3] + M3_GROW)
            return [(a[0], a[1], box), (a[0], b[1], box)]
        pair = {a[0], b[0]}
        if pair == {1, 2}:
            return [(ly, a[1], _box(xa, ya, *VIA_PAD)) for ly in (1, 2)]
        q = VIA2_M3_PAD
        return [(2, a[1], _box(xa, ya, *VIA2_M2_PAD)),
                (3, a[1], (xa - q / 2, ya - q / 2 - M3_GROW, xa + q / 2, ya + q / 2 + M3_GROW))]

    def step_shapes(self, st):
        sh = self._shape_cache.get(st)
        if sh is None:
            sh = self._shape_cache[st] = self.shapes(*st)
        return sh

    @staticmethod
    def _hit(sa, sb):
        for la, _, ba in sa:
            for lb, _, bb in sb:
                # boxes farther apart than the spacing along x or y never hit: skip the root
                if la != lb or ba[0] - bb[2] > SPACE_FAR[la] or bb[0] - ba[2] > SPACE_FAR[la] \
                        or ba[1] - bb[3] > SPACE_FAR[la] or bb[1] - ba[3] > SPACE_FAR[la]:
                    continue
                if _gap(ba, bb) < SPACE[la] - 1e-9:
                    return True
        return False

    def _adj(self, node):
        """The moves from node, each with its step key, the nets whose pins the step comes too
        near, and the two via positions beside its via (None for a wire): cached, as the
        search takes them millions of times."""
        out = self._adj_cache.get(node)
        if out is None:
            out = []
            for nxt, step in self._moves(node):
                st = (node, nxt) if node <= nxt else (nxt, node)
                cut = self._cut(node, nxt)
                beside = ((cut[0], cut[1] - 1, cut[2]), (cut[0], cut[1] + 1, cut[2])) if cut else None
                out.append((nxt, step, st, self._pin_block(st), beside))
            out = self._adj_cache[node] = tuple(out)
        return out

    def _pin_block(self, st):
        """Nets whose pins this step comes too near (cached: pins never move)."""
        out = self._pin_cache.get(st)
        if out is None:
            out = set()
            for layer, s, box in self.step_shapes(st):
                for ds in range(-3, 4):
                    for obox, onet in self.hard.get((layer, s + ds), ()):
                        if _gap(box, obox) < SPACE[layer] - 1e-9:
                            out.add(onet)
            self._pin_cache[st] = out
        return out

    def _near_steps(self, st):
        """Every possible step whose metal could come near step st."""
        out = self._near_cache.get(st)
        if out is None:
            out = set()
            (a, b) = st
            for ly in (1, 2, 3):
                for s in range(min(a[1], b[1]) - 4, max(a[1], b[1]) + 5):
                    for l in range(min(a[2], b[2]) - 2, max(a[2], b[2]) + 3):
                        if not (0 <= s < self.nslots and 0 <= l < self.nlev):
                            continue
                        n = (ly, s, l)
                        if ly == 1 and self.levels[l][2] is None:
                            continue
                        for _, _, c, _, _ in self._adj(n):
                            if self._hit(self.step_shapes(st), self.step_shapes(c)):
                                out.add(c)
            self._near_cache[st] = out
        return out

    def _mark(self, net, steps, block, sign):
        for st in steps:
            for c in self._near_steps(st):
                d = block.setdefault(c, {})
                d[net] = d.get(net, 0) + sign
                if not d[net]:
                    del d[net]

    def route(self, rounds=150, seed=1):
        rng = random.Random(seed)
        self._shape_cache, self._pin_cache, self._near_cache, self._adj_cache = {}, {}, {}, {}
        # a single-pin net is routed only when it must land on met3 (self.land)
        nets = sorted((n for n, p in self.pins.items() if len(p) > 1 or n in self.land),
                      key=self._span)
        hist, block, routes = {}, {}, {}
        self.trace = []
        pres = 0.5
        for self.rounds in range(1, rounds + 1):
            for net in nets:
                if net in routes:                               # rip up
                    self._mark(net, routes[net], block, -1)
                steps = self._route_net(net, block, hist, pres)
                if steps is None:
                    raise MatrixError(f"net {net} cannot reach all its pins")
                routes[net] = steps
                self._mark(net, steps, block, +1)
            bad = set()
            for net, steps in routes.items():
                for st in steps:
                    if set(block.get(st, {})) - {net}:
                        bad.update(st)
                cuts = {self._cut(*st) for st in steps if st[0][0] != st[1][0]}
                for p, s, l in self._cuts_too_close(cuts):
                    bad.update({(p, s, l), (p + 1, s, l)})
            if not bad:
                return {net: list(steps) for net, steps in routes.items()}
            self.trace.append(len(bad))
            self.last_bad = bad
            if VERBOSE:
                print("round", len(self.trace), "conflicts", len(bad), flush=True)
            for n in bad:
                hist[n] = hist.get(n, 0.0) + HIST_STEP
            pres = min(pres * PRES_GROW, 1e4)
            rng.shuffle(nets)
        raise MatrixError(f"routing did not converge after {rounds} rounds; conflicts per round "
                          f"{self.trace[:5]} ... {self.trace[-5:]}")

    def _route_net(self, net, block, hist, pres):
        pins = [(1, s, l) for s, l in self.pins[net]]
        tree, steps = {pins[0]}, []
        for target in pins[1:]:
            if target in tree:
                continue
            own_cuts = {self._cut(a, b) for a, b in steps if a[0] != b[0]}
            path = self._astar(tree, target, net, block, hist, pres, own_cuts)
            if path is None:
                return None
            steps += [(a, b) if a <= b else (b, a) for a, b in zip(path, path[1:])]
            tree.update(path)
        if net in self.land and not any(n[0] == 3 for n in tree):
            own_cuts = {self._cut(a, b) for a, b in steps if a[0] != b[0]}
            path = self._astar(tree, None, net, block, hist, pres, own_cuts)
            if path is None:
                return None
            steps += [(a, b) if a <= b else (b, a) for a, b in zip(path, path[1:])]
        return list(dict.fromkeys(steps))

    @staticmethod
    def _cut(a, b):
        """(layer pair, slot, level) of the via a step makes, or None."""
        return (min(a[0], b[0]), a[1], a[2]) if a[0] != b[0] else None

    @staticmethod
    def _cuts_too_close(cuts):
        """Nodes of a net's vias that sit one slot from another of the same kind (0.065 apart)."""
        out = set()
        for (p, s, l) in cuts:
            if (p, s + 1, l) in cuts:
                out |= {(p, s, l), (p, s + 1, l)}
        return out

    def _astar(self, tree, target, net, block, hist, pres, own_cuts=frozenset()):
        """A* from the tree to target, or (target None) to the nearest met3 node."""
        if target is None:
            h, done = (lambda n: 0), (lambda n: n[0] == 3)
        else:
            h, done = (lambda n: abs(n[1] - target[1]) + abs(n[2] - target[2])), \
                (lambda n: n == target)
        frontier = [(h(n), 0.0, n) for n in tree]
        heapq.heapify(frontier)
        came, cost = {n: None for n in tree}, {n: 0.0 for n in tree}
        while frontier:
            _, g, node = heapq.heappop(frontier)
            if done(node):
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            if g > cost[node]:
                continue
            for nxt, step, st, near_pins, beside in self._adj(node):
                if near_pins and (len(near_pins) > 1 or net not in near_pins):
                    continue                                    # another net's pin
                if beside and (beside[0] in own_cuts or beside[1] in own_cuts):
                    continue
                d = block.get(st)
                others = len(d) - (net in d) if d else 0        # other nets' metal near
                ng = g + (step + hist.get(nxt, 0.0)) * (1 + pres * others)
                if ng < cost.get(nxt, float("inf")):
                    cost[nxt], came[nxt] = ng, node
                    heapq.heappush(frontier, (ng + h(nxt), ng, nxt))
        return None

    def _span(self, net):
        s = [p[0] for p in self.pins[net]]
        l = [p[1] for p in self.pins[net]]
        return (max(s) - min(s)) + 2 * (max(l) - min(l))


def pin_pads(levels, pins):
    """The met1 pad of every pin: {net: [(slot, box)]}. Contact-level pins get a tall pad,
    pad-level pins a wide one, a net's only pin a longer one (met1.6 area)."""
    out = {}
    for net, nodes in pins.items():
        for s, l in nodes:
            x, y = X0 + s * SLOT, levels[l][0]
            if len(nodes) == 1:
                if levels[l][2] in CONTACT_LEVELS:
                    raise MatrixError(f"lone pin {net} on a contact level")
                w, h = LONE_PAD_W, PAD_WIDE[1]
            else:
                w, h = PAD_TALL if levels[l][2] in CONTACT_LEVELS else PAD_WIDE
            out.setdefault(net, []).append((s, _box(x, y, w, h)))
    return out


def draw_routes(c, levels, routes, pins, pads, ports):
    """Wires, vias, mcons and pads; met1 pin shapes for the ports; same-net gaps closed.
    Returns the metal drawn per net: {net: {layer: [box]}}."""
    names = {1: "met1", 2: "met2", 3: "met3"}
    metal = {}
    xy = lambda n: (X0 + n[1] * SLOT, levels[n[2]][0])
    # every net's met3 as routed, before any min-area growth: a net's growth must clear it
    raw3 = {net: [] for net in pins}
    for net in pins:
        for a, b in routes.get(net, []):
            (xa, ya), (xb, yb) = xy(a), xy(b)
            if a[0] == b[0] == 3:
                h = M3_W / 2
                raw3[net].append((min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h))
            elif {a[0], b[0]} == {2, 3}:
                raw3[net].append(_box(xa, ya, VIA2_M3_PAD, VIA2_M3_PAD))
    for net in pins:
        edges = routes.get(net, [])
        drawn = {1: [], 2: [], 3: []}
        for a, b in edges:
            (xa, ya), (xb, yb) = xy(a), xy(b)
            if a[0] == b[0]:
                h = (M3_W if a[0] == 3 else WIRE) / 2
                drawn[a[0]].append((min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h))
            elif {a[0], b[0]} == {1, 2}:
                v = T.VIA / 2
                c.rect("via", xa - v, ya - v, xa + v, ya + v)
                drawn[1].append(_box(xa, ya, *VIA_PAD))
                drawn[2].append(_box(xa, ya, *VIA_PAD))
            else:
                v, q = VIA2 / 2, VIA2_M3_PAD
                c.rect("via2", xa - v, ya - v, xa + v, ya + v)
                drawn[2].append(_box(xa, ya, *VIA2_M2_PAD))
                drawn[3].append(_box(xa, ya, q, q))
        others = [b for n, d in metal.items() if n != net for b in d.get(3, [])] + \
            [b for n, bs in raw3.items() if n != net and n not in metal for b in bs]
        drawn[3] = _min_area(drawn[3], M3_AREA, others, (c.width, c.height))
        for s, box in pads.get(net, []):
            drawn[1].append(box)
        for layer, boxes in drawn.items():
            boxes = boxes + _bridges(boxes, SPACE[layer])
            for box in boxes + _notch_fill(boxes, SPACE[layer]):
                c.rect(names[layer], *box)
                metal.setdefault(net, {}).setdefault(layer, []).append(box)
    for net, nodes in pins.items():
        for (s, l), (_, box) in zip(nodes, pads[net]):
            x, y = X0 + s * SLOT, levels[l][0]
            m = T.MCON / 2
            c.rect("mcon", x - m, y - m, x + m, y + m)
            if net in ports and (s, l) == nodes[0]:
                c.rect("met1.pin", *box)
                c.text("met1.label", net, x, y)
                c.pins[net] = "met1"
    return metal


def _min_area(boxes, area, others=(), size=None):
    """Grow every connected piece of metal smaller than `area` along its longer side. Where
    that growth would come nearer than M3_S to `others` (the other nets' met3), the piece
    grows the other way, or both ways (a square), or from one end, whichever first clears
    `others` and keeps M3_S / 2 from the edges of a cell of `size` (w, h); pieces whose usual
    growth is clear keep it, so cells that never hit such a case keep their geometry."""
    dbu = 0.001
    region = kdb.Region()
    for b in boxes:
        region.insert(kdb.Box(*(round(v / dbu) for v in b)))
    out = list(boxes)
    clear = lambda g: all(_gap(g, o) >= M3_S - 1e-9 for o in others)
    inside = lambda g: size is None or (g[0] >= M3_S / 2 - 1e-9 and g[1] >= M3_S / 2 - 1e-9 and
                                        g[2] <= size[0] - M3_S / 2 + 1e-9 and
                                        g[3] <= size[1] - M3_S / 2 + 1e-9)
    for poly in region.merged().each():
        a = poly.area() * dbu * dbu
        if a >= area:
            continue
        bb = poly.bbox()
        x0, y0, x1, y1 = bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu
        gx = (area - a) / (y1 - y0) / 2 + 0.005             # each side, growing along x
        gy = (area - a) / (x1 - x0) / 2 + 0.005             # each side, growing along y
        along_x = (x0 - gx, y0, x1 + gx, y1)
        along_y = (x0, y0 - gy, x1, y1 + gy)
        usual = along_x if x1 - x0 >= y1 - y0 else along_y
        if clear(usual):
            out.append(usual)
            continue
        # a square: grow every side by s, (w + 2s)(h + 2s) >= w h + (area - a)
        w, h = x1 - x0, y1 - y0
        s = ((w + h) ** 2 / 4 + (area - a)) ** 0.5 - (w + h) / 2 + 0.005
        cands = [along_y if usual is along_x else along_x, (x0 - s, y0 - s, x1 + s, y1 + s),
                 (x0 - 2 * gx, y0, x1, y1), (x0, y0, x1 + 2 * gx, y1),
                 (x0, y0 - 2 * gy, x1, y1), (x0, y0, x1, y1 + 2 * gy)]
        g5 = lambda v, up: (math.ceil if up else math.floor)(round(v / T.GRID, 6)) * T.GRID
        cands = [(g5(g[0], 0), g5(g[1], 0), g5(g[2], 1), g5(g[3], 1)) for g in cands]
        pick = next((g for g in cands if clear(g) and inside(g)), None)
        if pick is None:
            raise MatrixError(f"no room to grow met3 at {x0:.3f},{y0:.3f} to {area} um2")
        out.append(pick)
    return out


def _bridges(boxes, space):
    """Fill the gap between two shapes of one net that face each other closer than the spacing
    rule (a notch); only across a gap whose sides overlap, so the fill stays between them."""
    out = []
    ok = lambda b: b[2] - b[0] > 1e-3 and b[3] - b[1] > 1e-3
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            g = _gap(a, b)
            if not 0 < g < space:
                continue
            if a[1] < b[3] and b[1] < a[3]:          # side by side
                y0, y1 = max(a[1], b[1]), min(a[3], b[3])
                x0, x1 = (a[2], b[0]) if a[2] <= b[0] else (b[2], a[0])
                if ok((x0, y0, x1, y1)):
                    out.append((x0, y0, x1, y1))
            elif a[0] < b[2] and b[0] < a[2]:        # one above the other
                x0, x1 = max(a[0], b[0]), min(a[2], b[2])
                y0, y1 = (a[3], b[1]) if a[3] <= b[1] else (b[3], a[1])
                if ok((x0, y0, x1, y1)):
                    out.append((x0, y0, x1, y1))
    return out


# A rail via for a strap: its met1 pad overlaps the VGND rail and clears the nmos contact
# level's pads two slots away; its met2 pad clears the same via of a row mirrored about VGND.
RAIL_VIA_Y = T.M1_S / 2 + VIA_PAD[1] / 2      # 0.2 (met2 spacing = met1 spacing, 0.14)
TIE_RIGHT = False      # between two equally near VGND contacts, take the right one
PAD_VIA_Y = LEVELS[0] + PAD_TALL[1] / 2 + T.M1_S + VIA_PAD[1] / 2   # 0.94
STRAP_Y = T.M1_S / 2 + WIRE / 2                # 0.14: the strap's met2 run, as low as the mirror allows


def _tie_low(pins, halves, levels):
    """Gates tied to VGND (an nmos held off, keeping two nmos diffusion nets apart). Each gate
    pad gets a strap on met2: down from its pad, across just above the VGND rail, and a via
    onto the rail at the nearest VGND nmos contact (no contact pin there, none on the gate
    slots beside it), preferring one with no nmos contact pin two slots away either (their
    escape vias would come too near the rail via). The straps are fixed metal (router
    obstacles); the pads become lone pins of their own nets. Returns the straps as
    [(gate slot, rail slot, pad y, rail via y)]."""
    ties = []
    for k, (s, l) in enumerate(pins.pop("VGND", [])):
        y, half, _ = levels[l]
        slots = halves[half]
        free = ([j for j in range(0, len(slots), 2) if slots[j][0] == "VGND"] or
                [j for j in range(0, len(slots), 2) if slots[j][0] == "."])
        if not free:
            raise MatrixError(f"no contact slot for the VGND strap of the gate at slot {s}")
        pinned = lambda i: any(0 <= i + d < len(slots) and slots[i + d][0] not in
                               (None, ".", "VGND") for d in (-2, 2))
        j = min(free, key=lambda i: (pinned(i), abs(i - s), -i if TIE_RIGHT else i))
        pins[f"VGND~{k}"] = [(s, l)]
        # the pad's via sits high enough that its met1 clears the contact level's pads beside it
        y = max(y, PAD_VIA_Y) if half == 0 else min(y, T.DBL_H - PAD_VIA_Y)
        ties.append((s, j, y, RAIL_VIA_Y if half == 0 else T.DBL_H - RAIL_VIA_Y))
    return ties


def _strap(s, j, y, rail_y):
    """Metal of one strap: [(layer, box)]."""
    xs, xj = X0 + s * SLOT, X0 + j * SLOT
    out = [(ly, _box(x, yy, *VIA_PAD)) for ly in (1, 2) for x, yy in ((xs, y), (xj, rail_y))]
    low = STRAP_Y if rail_y < T.ROW_H else T.DBL_H - STRAP_Y
    out.append((2, _span_box(xs, y, xs, low)))
    out.append((2, _span_box(xs, low, xj, low)))
    return out


def _span_box(xa, ya, xb, yb):
    h = WIRE / 2
    return (min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def _tie_boxes(ties):
    """The straps as router obstacles: {(layer, slot): [(box, net)]}, every box under each
    slot it spans."""
    out = {}
    for k, t in enumerate(ties):
        for ly, box in _strap(*t):
            s0 = int((box[0] - X0) / SLOT) - 1
            s1 = int((box[2] - X0) / SLOT) + 2
            for sl in range(s0, s1):
                out.setdefault((ly, sl), []).append((box, f"VGND~{k}"))
    return out


def _draw_ties(c, ties):
    names = {1: "met1", 2: "met2"}
    for s, j, y, rail_y in ties:
        v = T.VIA / 2
        for x, yy in ((X0 + s * SLOT, y), (X0 + j * SLOT, rail_y)):
            c.rect("via", x - v, yy - v, x + v, yy + v)
        for ly, box in _strap(s, j, y, rail_y):
            c.rect(names[ly], *box)



def _notch_fill(boxes, space):
    """Metal that closes a net's notches narrower than the spacing rule which _bridges leaves:
    the corner-to-corner gap between two of its shapes (say a via2 pad on a met2-only track and
    a via1 pad diagonally next to it) gets the rectangle between the corners, then the net's
    metal is closed (grown by just under space/2 and shrunk back, square corners), which fills
    the pockets that rectangle leaves. Returns only what is added: empty for a net with no such
    violation, so cells without one keep their geometry."""
    dbu = 0.001
    region = kdb.Region()
    for b in boxes:
        region.insert(kdb.Box(*(round(v / dbu) for v in b)))
    s = round(space / dbu)
    if region.notch_check(s).is_empty() and region.isolated_check(s).is_empty():
        return []                                 # nothing narrower than `space` (Euclidean)
    drawn = region.dup()
    corners = 0
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            if not 0 < _gap(a, b) < space - 1e-9:
                continue
            if a[1] < b[3] and b[1] < a[3] or a[0] < b[2] and b[0] < a[2]:
                continue                                  # facing sides: _bridges' case
            x0, x1 = (a[2], b[0]) if a[2] <= b[0] else (b[2], a[0])
            y0, y1 = (a[3], b[1]) if a[3] <= b[1] else (b[3], a[1])
            region.insert(kdb.Box(*(round(v / dbu) for v in (x0, y0, x1, y1))))
            corners += 1
    if not corners:
        return []
    region.merge()
    d = round(space / 2 / dbu) - 1            # a gap of exactly `space` is legal: keep it
    closed = region.sized(d, d, 4).sized(-d, -d, 4)
    out = []
    for piece in (closed - drawn).decompose_trapezoids_to_region(1).each():   # 1: horizontal
        if not piece.is_box():
            raise MatrixError(f"notch fill is not Manhattan: {piece}")
        bb = piece.bbox()
        out.append((bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu))
    return out


def matrix_cell(c, halves, ports, seed=1, labels=(), wn=None, wp=None, flex=False,
                m3_pins=False, land=()):
    """Draw a cell from its half-row slot lists (row 0 first) and route it.
    ports: the signal pins (every other net is internal); labels: internal nets to name in the
    layout (a met1 label, no pin), so that extraction keeps their names. flex: one-sided gates
    alternate pad levels like through gates (see _pad_levels). A gate net VGND is an nmos held
    off (see _tie_low). m3_pins: every port gets met3 for a block router: the ports in `land`
    are taken to met3 by the router itself, in the one routing (planned from the start: the
    ports that the cell's own routing boxes in are declared by its generator), every other
    port gets an additive landing pad drawn after everything else (see _draw_m3_landings); a
    port with no room for one is an error that names it. seed: the routing's first seed (the
    one a generator declares converges; the restarts are a fallback). The negotiation rounds
    of every seed tried are added to c.route_rounds."""
    name = c.name
    if len(halves) != c.rows:
        raise MatrixError(f"{name}: {len(halves)} half-rows for a {c.rows}-row cell")
    if set(land) - set(ports) or (land and not m3_pins):
        raise MatrixError(f"{name}: land={sorted(land)} must be ports of a cell with m3_pins")
    _check_halves(name, halves)
    nslots = max(len(h) for h in halves)
    need = X0 + (nslots - 1) * SLOT + X0
    if need > c.width + 1e-9:
        raise MatrixError(f"{name}: {nslots} slots need {need:.3f} um, cell is {c.width} um")
    draw_frame(c)
    pins = {}
    levels = level_table(c.rows)
    index = {(half, k): i for i, (_, half, k) in enumerate(levels) if k is not None}
    for h, slots in enumerate(halves):
        if not slots:               # an empty half-row: rails, nwell and the row's implants
            # (nsdm/psdm as in every row: without them the cell's psdm would end at the middle
            # VPWR edge and touch a neighbouring row's psdm only at a corner, psdm.1/psdm.2)
            c.row(h).rect("nsdm", 0, 0, c.width, SPLIT_Y)
            c.row(h).rect("psdm", 0, SPLIT_Y, c.width, T.ROW_H)
            continue
        for net, nodes in draw_half(c.row(h), slots, _pad_levels(name, slots, flex), name,
                                    wn, wp).items():
            pins.setdefault(net, []).extend((s, index[(h, l)]) for s, l in nodes)
    ties = _tie_low(pins, halves, levels)
    missing = [p for p in ports if p not in pins]
    if missing:
        raise MatrixError(f"{name}: port(s) {missing} touch no device")
    pads = pin_pads(levels, pins)
    router = Router(nslots, levels, pins, pads)
    router.land = set(land)
    for key, boxes in _tie_boxes(ties).items():
        router.hard.setdefault(key, []).extend(boxes)
    for attempt in range(TRIES):            # negotiation can stall: restart with another order
        try:
            routes = router.route(seed=seed + attempt)
            break
        except MatrixError as e:
            if attempt == TRIES - 1:
                raise MatrixError(f"{name}: {e} (seeds {seed}..{seed + attempt})") from None
        finally:
            c.route_rounds += router.rounds
    metal = draw_routes(c, levels, routes, pins, pads, ports)
    _draw_ties(c, ties)
    if m3_pins:
        _draw_m3_landings(c, metal, ports)
    for net in labels:
        s, l = pins[net][0]
        c.text("met1.label", net, X0 + s * SLOT, levels[l][0])
    return routes


# ---- met3 landing pads for the ports (opt-in: matrix_cell(..., m3_pins=True)) ---------------
# A port net that stays on met1/met2 inside a cell whose own met2/met3 routing boxes it in has
# no access point for a block router (OpenROAD: DRT-0073 at the latches' D and Q). A landing is
# additive: a via2 on the net's met2 and a met3 pad over it, placed where it clears every other
# met3 of the cell by M3_S (and the cell edges by M3_S / 2, so neighbours' pads clear too) and
# the via's met2 pad clears the other nets' met2; nothing drawn before moves. The LEF writer
# then makes that met3 the pin (the net's metal on its highest layer), with met4 free above.
LAND_STEP = 0.05             # pad growth step and via2 search step (um)
LAND_MAX = (1.40, 0.70)      # largest pad (w, h): past the met4 pitch (0.92) plus a via3 pad
M3_TRACK = (0.34, 0.68)      # the kit's met3 tracks (offset, pitch); rows are 4 pitches high
VIA3_M3 = 0.32               # met3 pad of a via3 (0.2 cut, 0.06 met3 enclosure)


def _region(boxes):
    r = kdb.Region()
    for b in boxes:
        r.insert(kdb.Box(*(round(v / 0.001) for v in b)))
    return r.merged()


def _boxes(region):
    return [(b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
            for b in (p.bbox() for p in region.decompose_trapezoids_to_region(1).each())]


def _snap(v):
    return round(v / T.GRID) * T.GRID


def _grow(b, ok):
    """Grow a met3 pad while ok(): sideways first (met3 runs horizontally), then up and down."""
    b = list(b)
    for k, sign in ((0, -1), (2, 1), (1, -1), (3, 1)):
        while True:
            t = list(b)
            t[k] = _snap(t[k] + sign * LAND_STEP)
            if t[2] - t[0] > LAND_MAX[0] + 1e-9 or t[3] - t[1] > LAND_MAX[1] + 1e-9 or not ok(t):
                break
            b = t
    return tuple(b)


def _m3_landing(c, own, other, m3):
    """One net's landing: {layer: [box]} of new metal (1..3) and [(cut layer, x, y)], or None.
    own[k] / other[k]: the net's / the other nets' boxes on met k. The landing is a via2 and a
    met3 pad at a point reached from the net's met1 or met2 by new met1/met2 wires and via1s (a
    shortest path with few bends and vias on a LAND_STEP grid, clear of the other nets' metal)."""
    w, h = c.width, c.height
    ok3 = lambda b: (b[0] >= M3_S / 2 - 1e-9 and b[2] <= w - M3_S / 2 + 1e-9 and
                     b[1] >= M3_S / 2 - 1e-9 and b[3] <= h - M3_S / 2 + 1e-9 and
                     all(_gap(b, o) >= M3_S - 1e-9 for o in m3))
    sp = round(SPACE[2] / 0.001)
    wd = {1: round(T.M1_W / 0.001), 2: round(T.M2_W / 0.001)}
    own_reg = {k: _region(own.get(k, [])) for k in (1, 2)}
    # a new wire must not make a notch or a narrow neck with the net's own metal (a wire's end
    # inside a pad, beside its corner, left a 0.135 um met1.1 width at the inner corner)
    viol = lambda k, r: r.space_check(sp).count() + r.width_check(wd[k]).count()
    base_viol = {k: viol(k, own_reg[k]) for k in (1, 2)}

    def clear(k, boxes):
        return all(_gap(b, o) >= SPACE[k] - 1e-9 for b in boxes for o in other[k])

    def fits(k, boxes):
        return clear(k, boxes) and \
            viol(k, (own_reg[k] + _region(boxes)).merged()) <= base_viol[k]

    snapbox = lambda x, y, bw, bh: tuple(_snap(v) for v in _box(x, y, bw, bh))
    margin = SPACE[2] / 2 + WIRE / 2
    nx, ny = int((w - 2 * margin) / LAND_STEP), int((h - 2 * margin) / LAND_STEP)
    pt = lambda i, j: (_snap(margin + i * LAND_STEP), _snap(margin + j * LAND_STEP))
    inside = lambda b, x, y: b[0] - 1e-9 <= x <= b[2] + 1e-9 and b[1] - 1e-9 <= y <= b[3] + 1e-9
    memo = {}

    def free(k, i, j):                    # a met k wire end here clears the other nets' met k
        if (k, i, j) not in memo:
            x, y = pt(i, j)
            memo[(k, i, j)] = clear(k, [_box(x, y, WIRE, WIRE)])
        return memo[(k, i, j)]

    def via1(i, j):                       # a via1 here: its pad, or None
        if ("v", i, j) not in memo:
            x, y = pt(i, j)
            memo[("v", i, j)] = next((pad for pad in (snapbox(x, y, *vp) for vp in
                                      (VIA_PAD, VIA_PAD[::-1]))
                                      if clear(1, [pad]) and clear(2, [pad])), None)
        return memo[("v", i, j)]

    # Dijkstra over (layer, i, j, direction) from the net's met1 and met2, with a cost per
    # bend and per via1; every met2 point reached is a landing candidate
    BEND, VIA1 = 4, 6
    dist, came, heap = {}, {}, []
    for i in range(nx + 1):
        for j in range(ny + 1):
            x, y = pt(i, j)
            for k in (1, 2):
                if any(inside(b, x, y) for b in own.get(k, [])) and free(k, i, j):
                    dist[(k, i, j, -1)] = 0
                    heapq.heappush(heap, (0, k, i, j, -1))
    order = []
    while heap and len(order) < 12000:
        d, k, i, j, dr = heapq.heappop(heap)
        key = (k, i, j, dr)
        if dist.get(key, 1e18) < d:
            continue
        order.append((d, key))
        nxt = []
        for nd, (di, dj) in enumerate(((1, 0), (-1, 0), (0, 1), (0, -1))):
            a, b = i + di, j + dj
            if 0 <= a <= nx and 0 <= b <= ny and free(k, a, b):
                nxt.append((d + 1 + (BEND if dr >= 0 and dr != nd else 0), (k, a, b, nd)))
        if via1(i, j) is not None:
            nxt.append((d + VIA1, (3 - k, i, j, -1)))
        for cost, k2 in nxt:
            if cost < dist.get(k2, 1e18):
                dist[k2], came[k2] = cost, key
                heapq.heappush(heap, (cost,) + k2)
    tracks = [M3_TRACK[0] + k * M3_TRACK[1] for k in range(int(h / M3_TRACK[1]) + 1)]
    best, tried = None, 0
    for d, key in order:
        if key[0] != 2:
            continue
        x, y = pt(key[1], key[2])
        p3 = _box(x, y, VIA2_M3_PAD, VIA2_M3_PAD)
        if not ok3(p3):
            continue
        path = [key]
        while path[-1] in came:
            path.append(came[path[-1]])
        new = {1: [], 2: []}
        cuts = []
        for u, v in zip(path, path[1:]):
            (xu, yu), (xv, yv) = pt(u[1], u[2]), pt(v[1], v[2])
            if u[0] != v[0]:
                pad = via1(u[1], u[2])
                new[1].append(pad)
                new[2].append(pad)
                cuts.append(("via", xu, yu))
            else:
                new[u[0]].append((min(xu, xv) - WIRE / 2, min(yu, yv) - WIRE / 2,
                                  max(xu, xv) + WIRE / 2, max(yu, yv) + WIRE / 2))
        if new[1] and not fits(1, new[1]):
            continue
        for pad in (VIA2_M2_PAD, VIA2_M2_PAD[::-1]):
            cand = new[2] + [snapbox(x, y, *pad)]
            if fits(2, cand):
                break
        else:
            continue
        b = _grow(p3, ok3)
        area = (b[2] - b[0]) * (b[3] - b[1])
        on_track = any(b[1] <= yt - VIA3_M3 / 2 + 1e-9 and b[3] >= yt + VIA3_M3 / 2 - 1e-9
                       for yt in tracks)
        score = (area >= M3_AREA, on_track, b[2] - b[0] >= 0.92 + VIA3_M3, -d, round(area, 4))
        if best is None or score > best[0]:
            best = (score, {1: new[1], 2: cand, 3: [b]}, cuts + [("via2", x, y)])
        tried += 1
        if tried >= 60:
            break
    return best


def _draw_m3_landings(c, metal, ports):
    """A met3 landing (see above) for every port net with no met3 of its own; a port with no
    room for one is an error."""
    merged = {k: kdb.Region(c.cell.shapes(c._li(f"met{k}"))).merged() for k in (1, 2)}
    m3 = _boxes(kdb.Region(c.cell.shapes(c._li("met3"))).merged())
    for net in ports:
        mine = metal.get(net, {})
        if mine.get(3):
            continue
        own = {k: _boxes(_region(mine.get(k, []))) for k in (1, 2)}
        other = {k: _boxes(merged[k].not_interacting(_region(mine.get(k, [])))) if mine.get(k)
                 else _boxes(merged[k]) for k in (1, 2)}
        got = _m3_landing(c, own, other, m3)
        if got is None or not got[0][0]:
            raise MatrixError(f"{c.name}: no room for a met3 landing of port {net}: "
                              "route it to met3 (matrix_cell's land=)")
        _, new, cuts = got
        for cut, x, y in cuts:
            v = (T.VIA if cut == "via" else VIA2) / 2
            c.rect(cut, x - v, y - v, x + v, y + v)
        for k, boxes in new.items():
            for b in boxes:
                c.rect(f"met{k}", *b)
            if k in merged:
                merged[k] = (merged[k] + _region(boxes)).merged()
        m3 += new[3]
