"""SEU injection on the extracted (parasitic) netlist of a hardened latch.

The paper's double-exponential current I(t) = Q/(tau2 - tau1) * (exp(-t/tau2) - exp(-t/tau1)),
tau1 = 50 ps, tau2 = 164 ps, is injected into the struck node in the direction that pushes it
away from the value it holds (the bench integrates the pulse and checks it carries Q).

  single: the critical charge of every node of {N0..N5, Q} at both stored values: the least Q
          that takes the struck node across VDD/2 (bisection; each strike a run of one latch
          copy in an ngspice session that reads the deck once: see Session).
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
import contextlib
import itertools
import json
import math
import os
import re
import subprocess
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
    """ngspice expression of the injected current (A), zero before ts; q in C, or an expression
    (the voltage of a source that `alter` sets to the charge, written as the number would be)."""
    q = q if isinstance(q, str) else f"{q:.6e}"
    return (f"{q}/({TAU2:.3e}-{TAU1:.3e})*(exp(-(time-{ts:.3e})/{TAU2:.3e})"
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
        """The deck as one batch run: every copy's strikes in one transient."""
        self.lines += self.charge_check()
        self.measure("qchk", f"FIND v(chk) AT={self.end - 10e-12:.9e}")
        deck = self.lines + self.meas + [f".tran {self.tran(self.end)}", ".end"]
        t0 = time.time()
        vals = ngspice("\n".join(deck) + "\n", self.workdir, tag)
        check_charge(vals, self.end)
        return vals, time.time() - t0

    def charge_check(self):
        """The pulse must carry Q: the solver integrates it on a spare 1 pF (time steps as coarse
        as the strikes'), read back as V = Q / C; the 1 TOhm only gives the node a DC path. With a
        long hold, also the source whose PWL corners keep time steps at most 20 ps through the
        strike."""
        lines = [f"Bchk 0 chk I={pulse(QREF, T_STRIKE)}", f"Cchk chk 0 {CREF}", "Rchk chk 0 1e12"]
        if self.hold:
            pts = " ".join(f"{T_STRIKE + k * 20e-12:.9e} {k % 2}" for k in range(101))
            lines += [f"Vbp bp 0 PWL(0 0 {pts})", "Rbp bp 0 1k"]
        return lines

    def tran(self, end):
        """Arguments of the transient: 10 ps print step (and so at most 10 ps time steps, a fifth
        of tau1; the charge check proves the pulse is still integrated within 1%), or with a
        long hold at most LONG_TMAX after the strike."""
        return f"10p {end:.9e}" + (f" 0 {LONG_TMAX:.1e}" if self.hold else "")

    def session(self, value, gold, tag):
        """A Session on this bench with one copy storing `value`."""
        return Session(self, value, gold, tag)


QREF, CREF = 10e-15, 1e-12          # the charge check's pulse and capacitor


def check_charge(vals, end):
    if end < 3e-9:
        raise RuntimeError("runs shorter than 3 ns cannot check the pulse's charge")
    carried = abs(vals.get("qchk", 0.0)) * CREF
    if not math.isclose(carried, QREF, rel_tol=0.01):
        raise RuntimeError(f"injected pulse carries {carried:.4e} C, not {QREF:.4e} C")


class Session:
    """One copy of the latch storing `value`, alone in an ngspice process in pipe mode (-p:
    commands on stdin, answers on stdout), with a strike source on every node of NODES whose
    charge is the voltage of a source (0: no strike). The models and the copy are read and
    expanded once, then each strike is `alter`s and a `tran`, measured as a batch run measures.
    Cheaper than many copies in one deck: ngspice expands each copy's fet subcircuits with their
    own model cards (about 0.25 s and 40 MB a copy, here once for all runs), and its device load
    per time point grows faster than the copy count (3.5 ns: 0.21 s for one copy, 14.4 s for 28;
    the whole deck 0.67 s for one copy, 33 s for 28).
    A run prints the same numbers as a fresh deck of that copy alone (all 21 pairs of a stored
    value: every printed digit) as long as the operating point needs no fallback: a singular
    matrix (a floating gate) would start from the run before, so it is refused (see
    pair_test_decks). Against one copy among many, the numbers move by the Newton iterations the
    other copies force (up to 3e-5 V on a Q excursion)."""

    def __init__(self, bench, value, gold, tag):
        self.bench, self.tag = bench, tag
        _, self.nets = bench.copy(value, [(n, f"v(qs_{n.lower()})", gold[value][n]) for n in NODES])
        bench.lines += [f"Vqs_{n.lower()} qs_{n.lower()} 0 0" for n in NODES]
        deck = bench.lines + bench.charge_check() + [".end"]
        wd = bench.workdir
        tools.spiceinit(wd)
        (wd / f"{tag}.cir").write_text("\n".join(deck) + "\n")
        self.log = open(wd / f"{tag}.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", f"{tag}.cir"], cwd=wd, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     env={**os.environ, **tools.NGSPICE_ENV})
        self.marks, self.seconds = 0, 0.0
        self.command()                              # the deck is read

    def command(self, *lines):
        """Send `lines`, return what ngspice printed for them (up to a marker echoed after them)."""
        self.marks += 1
        mark = f"@@done{self.marks}"
        self.proc.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == mark:
                return out
            out.append(line)
        raise RuntimeError(f"ngspice ended (see {self.bench.workdir / self.tag}.log)")

    def run(self, charges, measures, end):
        """Strike {node: charge} (C), run to `end`, return {name: value} of `measures`
        ({name: .meas expression}) as a batch run prints them; checks the pulse's charge."""
        t0 = time.time()
        measures = {**measures, "qchk": f"FIND v(chk) AT={end - 10e-12:.9e}"}
        out = self.command(*[f"alter vqs_{n.lower()} dc = {charges[n]:.6e}" if n in charges else
                             f"alter vqs_{n.lower()} dc = 0" for n in NODES],
                           f"tran {self.bench.tran(end)}",
                           *[f"meas tran {k} {x}" for k, x in measures.items()], "destroy all")
        vals = {k.lower(): float(v) for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", "".join(out), re.M)}
        if any("singular matrix" in line for line in out):
            raise RuntimeError(f"singular matrix: the operating point depends on the run before "
                               f"(see {self.bench.workdir / self.tag}.log)")
        missing = [k for k in measures if k.lower() not in vals]
        if missing:
            raise RuntimeError(f"ngspice measured no {missing} (see {self.bench.workdir / self.tag}.log)")
        check_charge(vals, end)
        self.seconds += time.time() - t0
        return vals

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except OSError:                             # it has ended already (the error is raised)
            pass
        for line in self.proc.stdout:
            self.log.write(line)
        self.proc.wait()
        self.log.close()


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


def critical_charges(latch, gold):
    """Bisection per case, in the session of its stored value: BISECT_ROUNDS rounds of
    BISECT_POINTS charges evenly inside [lo, hi], run from the lowest up. A point that flips
    ends its round: every higher point of it would flip as well (the bisection takes the flip to
    be monotonic in Q, as hi only comes down and lo only goes up), so running it would change
    neither bound. A case that does not flip below Q_MAX (a node with a keeper) is bisected
    again above it, up to Q_MAX * 3**Q_MAX_GROW."""
    out = {}
    for v in (0, 1):
        s, vdd = latch[v], latch[v].bench.vdd
        for n in NODES:
            held = gold[v][n]
            meas = {"c": f"{'MIN' if held else 'MAX'} v({s.nets[n]}) FROM={T_STRIKE:.4e} TO={T_SINGLE_END:.4e}"}
            lo, hi, top = 0.0, Q_MAX, Q_MAX
            for grow in range(Q_MAX_GROW + 1):
                for rnd in range(BISECT_ROUNDS):
                    a, b = lo, hi
                    for i in range(BISECT_POINTS):
                        q = a + (b - a) * (i + 1) / (BISECT_POINTS + 1)
                        c = s.run({n: q}, meas, T_SINGLE_END)["c"]
                        if c < vdd / 2 if held else c > vdd / 2:
                            hi = min(hi, q)
                            break
                        lo = max(lo, q)
                if hi < top:
                    break
                if grow == Q_MAX_GROW:
                    raise RuntimeError(f"no flip up to {top:.0e} C for {n}@{v}")
                lo, hi, top = top, 3 * top, 3 * top
            out[(v, n)] = hi
    return {f"{n}@{v}": out[(v, n)] for v in (0, 1) for n in NODES}


@contextlib.contextmanager
def latches(cell, pex, corner, workdir, gold, hold=None, tag="latch"):
    """{stored value: Session} on the cell's extracted netlist (a long hold if `hold`)."""
    with contextlib.ExitStack() as stack:
        yield {v: stack.enter_context(Bench(cell, pex, corner, workdir, hold=hold).session(v, gold, f"{tag}{v}"))
               for v in (0, 1)}


def pair_measures(nets, value, hold_end, end):
    """{name: .meas expression} of one struck copy: Q's excursion, Q at the end of the hold and
    after the next write, and the storage nodes at the end of the hold."""
    q = nets["Q"]
    return {"x": f"{'MIN' if value else 'MAX'} v({q}) FROM={T_STRIKE:.9e} TO={hold_end:.9e}",
            "h": f"FIND v({q}) AT={hold_end - 0.05e-9:.9e}",
            "w": f"FIND v({q}) AT={end - 0.05e-9:.9e}",
            **{f"s_{n.lower()}": f"FIND v({nets[n]}) AT={hold_end - 0.05e-9:.9e}" for n in NODES[:-1]}}


def pair_row(vals, value, pair, vdd):
    rail = vdd * value
    excursion = abs(vals["x"] - rail)
    held = abs(vals["h"] - rail) <= HOLD_TOL * vdd
    rewritten = abs(vals["w"] - vdd * (1 - value)) <= HOLD_TOL * vdd
    state = {n: int(vals[f"s_{n.lower()}"] > vdd / 2) for n in NODES[:-1]}
    return {"value": value, "pair": list(pair), "q_excursion_V": round(excursion, 4),
            "held": held, "rewritten": rewritten, "nodes_after": state, "pass": held and rewritten}


def pair_test(latch, q_inj):
    """Every pair x both stored values at q_inj, one strike per run in the sessions `latch`
    ({stored value: Session}); Q's excursion, hold and next write."""
    hold_end = latch[0].bench.hold or T_HOLD_END
    end = hold_end + T_END - T_HOLD_END
    rows = []
    for v in (0, 1):
        s = latch[v]
        meas = pair_measures(s.nets, v, hold_end, end)
        for pair in itertools.combinations(NODES, 2):
            rows.append(pair_row(s.run({n: q_inj for n in pair}, meas, end), v, pair, s.bench.vdd))
    return rows, sum(s.seconds for s in latch.values())


def pair_test_decks(cell, pex, corner, workdir, gold, q_inj):
    """pair_test with each pair a fresh deck of two copies, one per stored value. For the damaged
    copies: their floating gate makes the matrix singular, and the operating point that
    ngspice's fallback (gmin and source stepping, then a transient op) gives it depends on what
    is in the matrix: in a session on the run before, in a deck of one copy on the other stored
    value's absence. A copy of each stored value gives the operating point of the deck of every
    pair that this replaces (to the printed digit), at a fifth of its cost."""
    rows, secs = {}, 0.0
    names = ("x", "h", "w", *(f"s_{n.lower()}" for n in NODES[:-1]))
    for i, pair in enumerate(itertools.combinations(NODES, 2)):
        b = Bench(cell, pex, corner, workdir, end=T_END)
        ks = {}
        for v in (0, 1):
            ks[v], nets = b.copy(v, [(n, q_inj, gold[v][n]) for n in pair])
            for name, expr in pair_measures(nets, v, T_HOLD_END, T_END).items():
                b.measure(f"{name[0]}{ks[v]}{name[1:]}", expr)
        vals, s = b.run(f"pair{i}")
        secs += s
        for v, k in ks.items():
            rows[(v, pair)] = pair_row({name: vals[f"{name[0]}{k}{name[1:]}"] for name in names}, v, pair, b.vdd)
    return [rows[(v, p)] for v in (0, 1) for p in itertools.combinations(NODES, 2)], secs


def run_suite(cell, pex, corner, workdir, hold=None, q_inj=None):
    t0 = time.time()
    workdir = Path(workdir)
    gold = golden(cell, pex, corner, workdir)
    with latches(cell, pex, corner, workdir, gold) as latch:
        qcrit = critical_charges(latch, gold) if q_inj is None else {}
        if q_inj is None:
            q_inj = math.ceil(PAIR_FACTOR * max(qcrit.values()) * 1e15) * 1e-15
        rows, _ = pair_test(latch, q_inj)
    res = {"cell": cell, "corner": corner, "vdd": CORNERS[corner][1],
           "qcrit_C": qcrit, "q_inj_C": q_inj, "pairs": rows,
           "pass": all(r["pass"] for r in rows)}
    if hold:
        with latches(cell, pex, corner, workdir, gold, hold=hold, tag="long") as latch:
            hrows, _ = pair_test(latch, q_inj)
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
    with latches(cell, pex, LONG_CORNER, workdir, gold, hold=LONG_HOLD, tag="long") as latch:
        rows, secs = pair_test(latch, intact["q_inj_C"])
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
    rows, _ = pair_test_decks(case["cell"], pex, intact["corner"], workdir, gold, intact["q_inj_C"])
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
