"""SEU injection on the extracted (parasitic) netlist of a hardened latch.

The paper's double-exponential current I(t) = Q/(tau2 - tau1) * (exp(-t/tau2) - exp(-t/tau1)),
tau1 = 50 ps, tau2 = 164 ps, is injected into the struck node in the direction that pushes it
away from the value it holds (the bench integrates the pulse and checks it carries Q).

  single: the critical charge of every node of {N0..N5, Q} at both stored values: the least Q
          that takes the struck node across VDD/2 (bisection, many cases per ngspice run).
  pairs:  every pair of those nodes, both stored values, struck at the same instant with
          Q_INJ = PAIR_FACTOR x the largest single-node critical charge (rounded up to 1 fC):
          Q must be back within 10% of its rail at the end of the hold phase, and the next
          write (the opposite value) and hold must work.

Timeline of every copy: write D = v with GATE = 1, close at T_CLOSE, D flips at T_DFLIP (the
latch must ignore it), strike at T_STRIKE, hold until T_HOLD_END, write !v, close, check at T_END.

  long hold: every pair at that corner's charge, then LONG_HOLD (1 ms) of hold at ss (1.60 V,
          100 C) with D at the opposite value (TG3 leaks towards it): Q must still be within 10%
          of its rail, and the next write must work. Time steps are at most 20 ps through the
          strike and at most LONG_TMAX after it; the bench's pulse-charge check covers the strike.

  python -m pilar.signoff.seu CELL PEX.spice CORNER OUT.json [--hold 1e-3]
  python -m pilar.signoff.seu hold CELL PEX.spice SEU_ss.json OUT.json
"""
import itertools
import json
import math
import re
import sys
import time
from pathlib import Path

from pilar.signoff.extract import subckt
from pilar.signoff.sim import ngspice
from pilar.signoff import tools
from pilar.signoff.tools import BUILD, pdk, write_json, models

CORNERS = tools.CORNERS
TAU1, TAU2 = 50e-12, 164e-12
NODES = ("N0", "N1", "N2", "N3", "N4", "N5", "Q")
PAIR_FACTOR = 3.0
HOLD_TOL = 0.10                  # Q within 10% of VDD of its rail
T_CLOSE, T_DFLIP, T_STRIKE = 1e-9, 1.5e-9, 2e-9
T_HOLD_END, T_REOPEN_END, T_END = 5e-9, 6.5e-9, 8e-9
T_SINGLE_END = 3.5e-9            # single-node runs stop 1.5 ns after the strike (99.9% of Q)
Q_LOAD = 5e-15
LONG_TMAX = 1e-6                 # max time step of the long-hold runs
LONG_HOLD, LONG_CORNER = 1e-3, "ss"
BISECT_POINTS, BISECT_ROUNDS, Q_MAX = 2, 5, 100e-15     # 3**5: 0.41 fC resolution
Q_MAX_GROW = 2                   # above Q_MAX: 200 fC / 3**5 = 0.82 fC, then 2.5 fC resolution


def pulse(q, ts):
    """ngspice expression of the injected current (A), zero before ts."""
    return (f"{q:.6e}/({TAU2:.3e}-{TAU1:.3e})*(exp(-(time-{ts:.3e})/{TAU2:.3e})"
            f"-exp(-(time-{ts:.3e})/{TAU1:.3e}))*(time>{ts:.3e})")


def probe_netlist(pex, cell, workdir):
    """The extracted subcircuit with the storage nodes made ports, so the bench can strike them."""
    text = Path(pex).read_text()
    ports, _ = subckt(pex, cell)
    for n in NODES[:-1]:
        if not re.search(rf"\s{n}\s", text):
            raise RuntimeError(f"{pex}: node {n} is not in the extracted netlist (label it)")
    head = re.search(rf"^\.subckt\s+{cell}\b.*$", text, re.M | re.I)
    probe_ports = ports + list(NODES[:-1])
    text = text[:head.start()] + f".subckt {cell}_probe {' '.join(probe_ports)}" + text[head.end():]
    out = Path(workdir) / f"{cell}_probe.spice"
    out.write_text(text)
    return out, probe_ports


class Bench:
    """One ngspice deck with many copies of the latch, each with its own strikes."""

    def __init__(self, cell, pex, corner, workdir, end=T_END, hold=None):
        self.cell, self.corner, self.workdir = cell, corner, Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.netlist, self.ports = probe_netlist(pex, cell, workdir)
        lib, self.vdd, temp = CORNERS[corner]
        self.end = end
        self.hold = hold                            # a long hold instead of T_HOLD_END
        self.lines = [f"* SEU bench {cell} {corner}",
                      models(lib),
                      f".include {self.netlist}", f".temp {temp}", f".param vdd={self.vdd}",
                      "Vdd vdd 0 {vdd}"]
        hold_end = hold or T_HOLD_END
        e = 50e-12
        # GATE: write, close, (hold), write again, close
        g = [(0, 1), (T_CLOSE, 1), (T_CLOSE + e, 0), (hold_end, 0), (hold_end + e, 1),
             (hold_end + T_REOPEN_END - T_HOLD_END, 1), (hold_end + T_REOPEN_END - T_HOLD_END + e, 0)]
        pwl = lambda pts: "PWL(" + " ".join(f"{t:.9e} {x * self.vdd:.3f}" for t, x in pts) + ")"
        self.lines.append(f"Vg gate 0 {pwl(g)}")
        for v in (0, 1):
            self.lines.append(f"Vd{v} d{v} 0 {pwl([(0, v), (T_DFLIP, v), (T_DFLIP + e, 1 - v)])}")
        self.copies = 0
        self.meas = []

    def copy(self, value, strikes, ts=T_STRIKE):
        """A latch storing `value`, struck at ts: strikes = [(node, charge, node_value)]."""
        k = self.copies
        self.copies += 1
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "D": f"d{value}",
                "GATE": "gate", "Q": f"q{k}", **{n: f"n{k}_{n.lower()}" for n in NODES[:-1]}}
        self.lines.append(f"X{k} {' '.join(nets[p] for p in self.ports)} {self.cell}_probe")
        self.lines.append(f"Cq{k} q{k} 0 {Q_LOAD}")
        for j, (node, q, held) in enumerate(strikes):
            n = nets[node]
            a, b = (n, "0") if held else ("0", n)      # pull a 1 down, push a 0 up
            self.lines.append(f"Bs{k}_{j} {a} {b} I={pulse(q, ts)}")
        return k, nets

    def measure(self, name, expr):
        self.meas.append(f".meas tran {name} {expr}")

    def run(self, tag):
        # the pulse must carry Q: the solver integrates it on a spare 1 pF (time steps as coarse
        # as the strikes'), read back as V = Q / C; the 1 TOhm only gives the node a DC path
        qref, cref = 10e-15, 1e-12
        self.lines += [f"Bchk 0 chk I={pulse(qref, T_STRIKE)}", f"Cchk chk 0 {cref}", "Rchk chk 0 1e12"]
        self.measure("qchk", f"FIND v(chk) AT={self.end - 10e-12:.9e}")
        maxstep = ""
        if self.hold:       # time steps of at most 20 ps through the strike (PWL corners), then coarse
            pts = " ".join(f"{T_STRIKE + k * 20e-12:.9e} {k % 2}" for k in range(101))
            self.lines += [f"Vbp bp 0 PWL(0 0 {pts})", "Rbp bp 0 1k"]
            maxstep = f" 0 {LONG_TMAX:.1e}"
        # 10 ps print step (and so at most 10 ps time steps): a fifth of tau1; the charge check
        # above proves the pulse is still integrated within 1%
        deck = self.lines + self.meas + [f".tran 10p {self.end:.9e}{maxstep}", ".end"]
        t0 = time.time()
        vals = ngspice("\n".join(deck) + "\n", self.workdir, tag)
        if self.end < 3e-9:
            raise RuntimeError("runs shorter than 3 ns cannot check the pulse's charge")
        carried = abs(vals.get("qchk", 0.0)) * cref
        if not math.isclose(carried, qref, rel_tol=0.01):
            raise RuntimeError(f"injected pulse carries {carried:.4e} C, not {qref:.4e} C")
        return vals, time.time() - t0


def golden(cell, pex, corner, workdir):
    """Node values (0/1) at the strike instant for each stored value, from an unstruck run."""
    b = Bench(cell, pex, corner, workdir, end=T_SINGLE_END)
    for v in (0, 1):
        k, nets = b.copy(v, [])
        for n in NODES:
            b.measure(f"g{v}_{n.lower()}", f"FIND v({nets[n]}) AT={T_STRIKE:.4e}")
    vals, _ = b.run("golden")
    out = {}
    for v in (0, 1):
        out[v] = {n: int(vals[f"g{v}_{n.lower()}"] > b.vdd / 2) for n in NODES}
        if out[v]["Q"] != v:
            raise RuntimeError(f"{cell} {corner}: stores Q = {out[v]['Q']} after writing {v}")
    return out


def critical_charges(cell, pex, corner, workdir, gold):
    """Bisection, BISECT_POINTS charges per case and round, all cases in one deck per round.
    A case that does not flip below Q_MAX (a node with a keeper) is bisected again above it, up
    to Q_MAX * 3**Q_MAX_GROW, in decks of only those cases."""
    cases = [(v, n) for v in (0, 1) for n in NODES]
    lo = {c: 0.0 for c in cases}
    hi = {c: Q_MAX for c in cases}
    seconds = 0.0
    todo, top = list(cases), Q_MAX
    for grow in range(Q_MAX_GROW + 1):
        for rnd in range(BISECT_ROUNDS):
            b = Bench(cell, pex, corner, workdir, end=T_SINGLE_END)
            tried = {}
            for (v, n) in todo:
                for i in range(BISECT_POINTS):
                    q = lo[(v, n)] + (hi[(v, n)] - lo[(v, n)]) * (i + 1) / (BISECT_POINTS + 1)
                    held = gold[v][n]
                    k, nets = b.copy(v, [(n, q, held)])
                    fn = "MIN" if held else "MAX"
                    b.measure(f"c{k}", f"{fn} v({nets[n]}) FROM={T_STRIKE:.4e} TO={T_SINGLE_END:.4e}")
                    tried.setdefault((v, n), []).append((q, k, held))
            vals, secs = b.run(f"qcrit{rnd}" + (f"_grow{grow}" if grow else ""))
            seconds += secs
            for c, pts in tried.items():
                for q, k, held in pts:
                    flipped = vals[f"c{k}"] < b.vdd / 2 if held else vals[f"c{k}"] > b.vdd / 2
                    if flipped:
                        hi[c] = min(hi[c], q)
                    else:
                        lo[c] = max(lo[c], q)
        todo = [c for c in cases if hi[c] >= top]
        if not todo or grow == Q_MAX_GROW:
            break
        for c in todo:
            lo[c], hi[c] = top, 3 * top
        top *= 3
    if todo:
        raise RuntimeError(f"no flip up to {top:.0e} C for {todo}")
    return {f"{n}@{v}": hi[(v, n)] for (v, n) in cases}, seconds


def pair_test(cell, pex, corner, workdir, gold, q_inj, hold=None, tag="pairs"):
    """Every pair x both stored values at q_inj; Q's excursion, hold and next write."""
    hold_end = hold or T_HOLD_END
    end = hold_end + T_END - T_HOLD_END
    b = Bench(cell, pex, corner, workdir, end=end, hold=hold)
    copies = {}
    for v in (0, 1):
        for pair in itertools.combinations(NODES, 2):
            k, nets = b.copy(v, [(n, q_inj, gold[v][n]) for n in pair])
            q = nets["Q"]
            b.measure(f"x{k}", f"{'MIN' if v else 'MAX'} v({q}) FROM={T_STRIKE:.9e} TO={hold_end:.9e}")
            b.measure(f"h{k}", f"FIND v({q}) AT={hold_end - 0.05e-9:.9e}")
            b.measure(f"w{k}", f"FIND v({q}) AT={end - 0.05e-9:.9e}")
            for n in NODES[:-1]:
                b.measure(f"s{k}_{n.lower()}", f"FIND v({nets[n]}) AT={hold_end - 0.05e-9:.9e}")
            copies[(v, pair)] = k
    vals, secs = b.run(tag)
    vdd = b.vdd
    rows = []
    for (v, pair), k in copies.items():
        rail = vdd * v
        excursion = abs(vals[f"x{k}"] - rail)
        held = abs(vals[f"h{k}"] - rail) <= HOLD_TOL * vdd
        rewritten = abs(vals[f"w{k}"] - vdd * (1 - v)) <= HOLD_TOL * vdd
        state = {n: int(vals[f"s{k}_{n.lower()}"] > vdd / 2) for n in NODES[:-1]}
        rows.append({"value": v, "pair": list(pair), "q_excursion_V": round(excursion, 4),
                     "held": held, "rewritten": rewritten, "nodes_after": state,
                     "pass": held and rewritten})
    return rows, secs


def run_suite(cell, pex, corner, workdir, hold=None, q_inj=None):
    t0 = time.time()
    workdir = Path(workdir)
    gold = golden(cell, pex, corner, workdir)
    qcrit, _ = critical_charges(cell, pex, corner, workdir, gold) if q_inj is None else ({}, 0)
    if q_inj is None:
        q_inj = math.ceil(PAIR_FACTOR * max(qcrit.values()) * 1e15) * 1e-15
    rows, _ = pair_test(cell, pex, corner, workdir, gold, q_inj)
    res = {"cell": cell, "corner": corner, "vdd": CORNERS[corner][1],
           "qcrit_C": qcrit, "q_inj_C": q_inj, "pairs": rows,
           "pass": all(r["pass"] for r in rows)}
    if hold:
        hrows, _ = pair_test(cell, pex, corner, workdir, gold, q_inj, hold=hold, tag="pairs_long")
        res["long_hold_s"] = hold
        res["long_hold_pairs"] = hrows
        res["long_hold_pass"] = all(r["held"] for r in hrows)
    res["seconds"] = round(time.time() - t0, 1)
    return res


def long_hold(cell, pex, intact, workdir):
    """Every pair at the intact run's charge (3x Qcrit at ss), then LONG_HOLD of hold."""
    if intact["corner"] != LONG_CORNER or intact["cell"] != cell:
        raise RuntimeError(f"long hold needs {cell}'s {LONG_CORNER} SEU result, got "
                           f"{intact['cell']} at {intact['corner']}")
    t0 = time.time()
    gold = golden(cell, pex, LONG_CORNER, workdir)
    rows, secs = pair_test(cell, pex, LONG_CORNER, workdir, gold, intact["q_inj_C"],
                           hold=LONG_HOLD, tag="pairs_long")
    return {"cell": cell, "corner": LONG_CORNER, "vdd": CORNERS[LONG_CORNER][1],
            "temp_C": CORNERS[LONG_CORNER][2], "hold_s": LONG_HOLD, "q_inj_C": intact["q_inj_C"],
            "pairs": rows, "lost": [(r["value"], r["pair"]) for r in rows if not r["held"]],
            "not_rewritten": [(r["value"], r["pair"]) for r in rows if not r["rewritten"]],
            "pass": all(r["pass"] for r in rows), "ngspice_seconds": round(secs, 1),
            "seconds": round(time.time() - t0, 1)}


def damaged(lib, case, intact, workdir):
    """Cut one ISC's P or N gate contact from its loop node (the gate floats), re-extract, strike
    every pair at the intact cell's charge, and say whether the suite flags it: by Q failing,
    or by storage nodes ending in a state the intact cell's never end in after the same strike."""
    from pilar.layout.latches import isc_gate_site
    from pilar.signoff.damage import damage
    from pilar.signoff.extract import extract
    workdir = Path(workdir)
    x, y = isc_gate_site(case["isc"], case["gate"])
    h = 0.1                                       # the mcon (0.17) at the site, nothing else
    cut = {**case, "remove": {"layers": ["mcon"], "box": [x - h, y - h, x + h, y + h]}}
    gds = damage(lib, cut, workdir / "damaged.gds")
    pex = extract(gds, case["cell"], workdir, "pex")
    res = {"case": case, "site_um": [round(x, 3), round(y, 3)], "q_inj_C": intact["q_inj_C"]}
    try:
        gold = golden(case["cell"], pex, intact["corner"], workdir)
    except RuntimeError as e:                     # it no longer stores what is written
        return {**res, "caught_by": "Q", "detail": str(e), "flagged": True}
    rows, _ = pair_test(case["cell"], pex, intact["corner"], workdir, gold, intact["q_inj_C"])
    ref = {(r["value"], tuple(r["pair"])): r for r in intact["pairs"]}
    q_fail = [r for r in rows if not r["pass"]]
    state = [r for r in rows if r["nodes_after"] != ref[(r["value"], tuple(r["pair"]))]["nodes_after"]]
    by = "Q" if q_fail else "node state" if state else None
    return {**res, "caught_by": by, "flagged": by is not None,
            "q_failures": [(r["value"], r["pair"]) for r in q_fail],
            "state_differences": [(r["value"], r["pair"]) for r in state]}


def main(argv):
    if argv[:1] == ["damaged"]:
        if len(argv) != 5:
            sys.exit("usage: python -m pilar.signoff.seu damaged LIB.gds CASE.json INTACT.json OUT.json")
        _, lib, case_path, intact_path, out = argv
        case = json.loads(Path(case_path).read_text())
        intact = json.loads(Path(intact_path).read_text())
        tag = Path(case_path).stem
        write_json(out, damaged(lib, case, intact, BUILD / "seu_damaged" / tag))
        return
    if argv[:1] == ["hold"]:
        if len(argv) != 5:
            sys.exit("usage: python -m pilar.signoff.seu hold CELL PEX.spice SEU_ss.json OUT.json")
        _, cell, pex, intact_path, out = argv
        if not Path(pex).exists():
            sys.exit(f"no extracted netlist {pex}: run make pex first")
        intact = json.loads(Path(intact_path).read_text())
        write_json(out, long_hold(cell, pex, intact, BUILD / "seu" / cell / "hold"))
        return
    hold = None
    if "--hold" in argv:
        i = argv.index("--hold")
        hold = float(argv[i + 1])
        argv = argv[:i] + argv[i + 2:]
    if len(argv) != 4:
        sys.exit(__doc__)
    cell, pex, corner, out = argv
    if corner not in CORNERS:
        sys.exit(f"unknown corner {corner}; corners are {', '.join(CORNERS)}")
    if not Path(pex).exists():
        sys.exit(f"no extracted netlist {pex}: run make pex first")
    write_json(out, run_suite(cell, pex, corner, BUILD / "seu" / cell / corner, hold=hold))


if __name__ == "__main__":
    main(sys.argv[1:])
