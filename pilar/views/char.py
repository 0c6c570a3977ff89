"""Characterization of one cell at one corner on its Magic-extracted netlist with parasitic
capacitance (build/signoff/<cell>/pex.spice), for the Liberty views.

Everything is derived from the cell list and the cell's Verilog model (run in iverilog): the
next-state table, the timing arcs (plan(): every input-to-output arc and edge, met on one
deterministic walk), whether the cell is a D latch (then setup, hold and pulse width against
its clock are measured too). No per-cell numbers are typed.

The 7 loads are 7 copies of the cell in one deck, each with its own sources and supply,
driven through one walk of single-pin steps that measures every arc; one ngspice process per
slew (the cut model file loads in 0.1 s). Each step lasts only as long as the outputs take to
settle (its ramp plus a settle time that starts at SETTLE and is doubled for a slew until every
output has settled), so that fast cells are not simulated through nanoseconds of nothing.
Constraints are found by a bracketed search
(SEARCH_RUNS rounds, each testing SEARCH_K offsets of every case, a deck per case).

  python -m pilar.views.char CELL PEX.spice CORNER OUT.json
"""
import itertools
import json
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.signoff.extract import subckt
from pilar.signoff.sim import ngspice
from pilar.signoff import tools
from pilar.signoff.tools import BUILD, pdk, run, write_json, models_for

# corner: (model section, VDD, temperature, Liberty name)
CORNERS = {k: (*v, tools.LIBERTY_NAMES[k]) for k, v in tools.CORNERS.items()}
SLEWS = (0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5)              # ns, 20%-80% of VDD
LOADS = (0.0005, 0.0015, 0.004, 0.009, 0.02, 0.04, 0.08)       # pF
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds; delays are 50% to 50%
SETTLE = 3e-9           # first guess of how long an output takes to settle after its input's
                        # edge (at the largest load); doubled until every output has crossed
                        # both thresholds and is within SETTLED of its rail (a probe: see
                        # measure_arcs). Quiet time is not free under Gear steps: cmp4_1 ran
                        # 142 s at 12 ns against 120 s at 6 ns.
SETTLE_MAX = 48e-9
SETTLED = 0.02          # of VDD: an output this close to its rail at the end of a step
T_KEEP = 0.3e-9         # an unmeasured step that leaves the outputs as they are
CAP_POINT = (3, 0)      # (slew, load) index of the copy whose input charge gives pin capacitance
SIG = 4                 # significant digits of every number written
TSTEP = "10p"           # first time step
TMAX = "400p"           # largest time step: ngspice's error control (OPTIONS) sets the steps
OPTIONS = ".option reltol=1e-4 trtol=0.5 method=gear"
                        # against fixed 1 ps steps (xor2_1 at tt, slew 0.01 ns, every load):
                        # 20/50/80% crossings within 1.29 ps (mean 0.21), supply charge per
                        # step within 0.43 fC, leakage within 0.04 nA. The trapezoidal rule
                        # (trtol 0.2) was as fast and within 1.41 ps, but its supply current
                        # rings on long steps: 2 fC per step and leakage read as -230 nA
                        # against -3 nA, which gave negative leakage and energy in the Liberty.
CON_TSTEP = "20p"       # constraints read Q 1.5 ns after the event: a pass/fail, not a time
                        # (fixed steps: the error control of the arcs took twice as long here)
# constraints of D latches: slews (indices into SLEWS) of the 3 x 3 tables, search range
CON_SLEWS = (0, 6)       # 2 x 2 tables: the search is the costliest part of a latch
CON_RANGE = (-0.5e-9, 1.5e-9)
SEARCH_K, SEARCH_RUNS = 1, 7        # offsets per case per deck, rounds: bisection, 2 ns / 2^7


def sig(v):
    return float(f"{v:.{SIG}g}")


# ---- behaviour from the Verilog model ----------------------------------------------------------
def behaviour(c, workdir):
    """{(input values tuple, prior output tuple): output tuple} from the cell's model."""
    combos = list(itertools.product((0, 1), repeat=len(c.inputs)))
    inits = [c.set_reset[0], c.set_reset[1]] if c.kind == "state" else [None]
    tb = ["`timescale 1ns / 1ps", "module tb;", *(f"  reg {i};" for i in c.inputs),
          *(f"  wire {o};" for o in c.outputs),
          f"  {c.name} dut({', '.join(f'.{p}({p})' for p in c.inputs + c.outputs)});",
          "  initial begin"]
    order = []
    for init in inits:
        for combo in combos:
            if init is not None:
                tb += [f"    {i} = 1'b{init[i]};" for i in c.inputs]
                tb += ["    #1;", '    $display("P ' + " ".join("%b" for _ in c.outputs) + '"'
                       + "".join(f", {o}" for o in c.outputs) + ");"]
            tb += [f"    {i} = 1'b{v};" for i, v in zip(c.inputs, combo)]
            tb += ["    #1;", '    $display("V ' + " ".join("%b" for _ in c.outputs) + '"'
                   + "".join(f", {o}" for o in c.outputs) + ");"]
            order.append(combo)
    tb += ["  end", "endmodule"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text("\n".join(tb) + "\n")
    run(["iverilog", "-o", "tb.vvp", "tb.v", str(c.model.resolve())], workdir, "iverilog.log")
    run(["vvp", "tb.vvp"], workdir, "vvp.log")
    lines = (workdir / "vvp.log").read_text().splitlines()
    table, prior = {}, None
    it = iter(order)
    for l in lines:
        if l.startswith("P "):
            prior = tuple(int(b) if b in "01" else None for b in l.split()[1:])
        elif l.startswith("V "):
            out = tuple(int(b) if b in "01" else None for b in l.split()[1:])
            if None in out or (prior is not None and None in prior):
                raise ValueError(f"{c.name}: its model gives x/z (prior {prior}, out {out})")
            table[(next(it), prior if c.kind == "state" else None)] = out
    if len(table) != len(order):
        raise ValueError(f"{c.name}: iverilog gave {len(table)} of {len(order)} rows")
    return table


def step_fn(c, table):
    """next(inputs, prior) -> outputs; combinational cells ignore prior."""
    if c.kind != "state":
        return lambda v, s: table[(v, None)]
    priors = sorted({k[1] for k in table})
    if len(priors) != 2:
        raise ValueError(f"{c.name}: set and reset vectors must give different outputs")
    return lambda v, s: table[(v, s)]


def latch_model(c, nxt):
    """For a state cell: ("dlatch", clock, enable value, data pin) if it is a D latch, else
    ("latch", set combos, reset combos), both from the table. Raises on toggling behaviour."""
    combos = list(itertools.product((0, 1), repeat=len(c.inputs)))
    for k, off in c.clocks.items():
        ki = c.inputs.index(k)
        for d in c.inputs:
            if d == k:
                continue
            di = c.inputs.index(d)
            if all(nxt(v, (s,)) == ((s,) if v[ki] == off else (v[di],)) for v in combos for s in (0, 1)):
                return ("dlatch", k, 1 - off, d)
    sets, resets = [], []
    for v in combos:
        o0, o1 = nxt(v, (0,)), nxt(v, (1,))
        if o0 == o1:
            (sets if o0 == (1,) else resets).append(v)
        elif o0 != (0,):
            raise ValueError(f"{c.name}: output toggles on {v}: not a latch or C-element")
    return ("latch", sets, resets)


# ---- arcs and the stimulus timeline -------------------------------------------------------------
MOVE_COST, KEEP_COST = 10, 1    # path search: a step that moves an output costs a settle time


def plan(c, nxt):
    """The arcs and the single-pin steps that measure them, in one walk: from the start vector,
    toggle a pin that gives a not yet measured arc (pin, output, output edge) if there is one
    (one step may give an arc on each output), else take the cheapest path of single-pin steps
    to a vector and state where one does. Deterministic (pins and outputs in cell-list order).
    Returns (start vector, [(inputs after the step, (arc indices measured))], arcs), an arc
    being (pin, output, input edge, output edge, context inputs, prior outputs)."""
    n = len(c.inputs)
    start = tuple(c.set_reset[0][p] for p in c.inputs) if c.kind == "state" else (0,) * n
    state0 = nxt(start, (0,))
    toggle = lambda v, i: tuple(1 - b if j == i else b for j, b in enumerate(v))

    def gives(v, st):
        """{pin index: [(output index, edge)]} of the arcs toggling each pin from (v, st) gives."""
        out = {}
        for i in range(n):
            after = nxt(toggle(v, i), st)
            out[i] = [(oi, after[oi]) for oi in range(len(c.outputs)) if after[oi] != st[oi]]
        return out

    # every (pin, output, edge) that some vector and state can give
    import heapq
    seen, todo, need = {(start, state0)}, [(start, state0)], set()
    while todo:
        v, st = todo.pop()
        for i, flips in gives(v, st).items():
            need |= {(i, oi, e) for oi, e in flips}
            nv = toggle(v, i)
            ns = nxt(nv, st)
            if (nv, ns) not in seen:
                seen.add((nv, ns))
                todo.append((nv, ns))
    arclist, steps, v, st = [], [], start, state0
    while need:
        new = {i: [(oi, e) for oi, e in fl if (i, oi, e) in need] for i, fl in gives(v, st).items()}
        best = max(range(n), key=lambda i: (len(new[i]), -i))
        if new[best]:
            nv = toggle(v, best)
            ks = []
            for oi, e in new[best]:
                need.discard((best, oi, e))
                ks.append(len(arclist))
                arclist.append((c.inputs[best], c.outputs[oi], nv[best], e, v, st))
            st = nxt(nv, st)
            v = nv
            steps.append((v, tuple(ks)))
            continue
        # cheapest path (moving steps cost a settle time) to a vector that gives a needed arc
        heap, dist, path = [(0, v, st)], {(v, st): 0}, {(v, st): None}
        goal = None
        while heap:
            d, pv, ps = heapq.heappop(heap)
            if d > dist[(pv, ps)]:
                continue
            if (pv, ps) != (v, st) and any((i, oi, e) in need for i, fl in gives(pv, ps).items() for oi, e in fl):
                goal = (pv, ps)
                break
            for i in range(n):
                nv = toggle(pv, i)
                ns = nxt(nv, ps)
                nd = d + (MOVE_COST if ns != ps else KEEP_COST)
                if nd < dist.get((nv, ns), 1 << 30):
                    dist[(nv, ns)] = nd
                    path[(nv, ns)] = (pv, ps)
                    heapq.heappush(heap, (nd, nv, ns))
        if goal is None:
            raise ValueError(f"{c.name}: arcs {sorted(need)} cannot be reached by single-pin steps")
        route, node = [], goal
        while node != (v, st):
            route.append(node)
            node = path[node]
        for pv, ps in reversed(route):
            steps.append((pv, ()))
        v, st = goal
    return start, steps, arclist


def arcs(c, nxt):
    """[(pin, output, input edge, output edge, context, prior)]: every input-to-output arc
    with its output edge, once, in the order the walk of plan() measures them."""
    return plan(c, nxt)[2]


class Time(tuple):
    """A time a + ns * settle + nr * ramp (s): one timeline serves every slew and settle time,
    which are ngspice parameters s and r."""
    def __new__(cls, a=0.0, ns=0, nr=0):
        return super().__new__(cls, (a, ns, nr))

    def __add__(self, o):
        return Time(self[0] + o[0], self[1] + o[1], self[2] + o[2])

    def at(self, settle, r):
        return self[0] + self[1] * settle + self[2] * r

    def expr(self):
        return f"{self[0]:.6e}+{self[1]}*s+{self[2]}*r"


def timeline(c, nxt, arclist):
    """(initial inputs, [(t, inputs after the step, arc indices measured, step length, outputs
    that rise)], end time), times as Time. A measured step lasts its ramp plus the settle time; an unmeasured
    one that moves an output the settle time, one that keeps them only T_KEEP, so that an
    output left floating in a hold state has no time to drift."""
    start, steps, planned = plan(c, nxt)
    if planned != arclist:
        raise ValueError(f"{c.name}: the arcs are not those of the cell's plan")
    events, t, st = [], Time(0.0, 1, 0), nxt(start, (0,))
    for v, ks in steps:
        new = nxt(v, st)
        if ks:
            dt = Time(0.0, 1, 1)
        else:
            dt = Time(0.0, 1, 0) if new != st else Time(T_KEEP)
        rises = tuple(o for o, a, b in zip(c.outputs, st, new) if b > a)
        events.append((t, v, ks, dt, rises))
        t += dt
        st = new
    return start, events, t


# ---- decks --------------------------------------------------------------------------------------
def header(c, netlist, corner):
    lib, vdd, temp, _ = CORNERS[corner]
    return [f"* characterization of {c.name} at {corner}",
            models_for(lib, netlist),
            f".include {Path(netlist).resolve()}", f".temp {temp}"], vdd


def re_vec(line):
    """The v(...) and i(...) vectors a .meas line reads."""
    return re.findall(r"\b[vi]\([^)]*\)", line)


def ramp(slew_ns):
    """0-100% ramp time (s) of a linear edge with `slew_ns` between the slew thresholds."""
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


def pwl(points, vdd):
    """A PWL source; a time given as a string is an expression (of the ramp parameter r)."""
    t = lambda x: f"'{x}'" if isinstance(x, str) else f"{x:.6e}"
    return "PWL(" + " ".join(f"{t(x)} {v * vdd:.4f}" for x, v in points) + ")"


def copy(lines, ports, c, tag, vdd, waves, load_pf):
    """One instance with its own supply (V{tag}), input sources and output loads."""
    nets = {"VPWR": f"vdd{tag}", "VPB": f"vdd{tag}", "VGND": "0", "VNB": "0"}
    lines.append(f"Vdd{tag} vdd{tag} 0 {vdd}")
    for p in c.inputs:
        nets[p] = f"{p.lower()}{tag}"
        lines.append(f"V{p.lower()}{tag} {nets[p]} 0 {pwl(waves[p], vdd)}")
    for o in c.outputs:
        nets[o] = f"{o.lower()}{tag}"
        lines.append(f"C{o.lower()}{tag} {nets[o]} 0 {load_pf}p")
    lines.append(f"X{tag} {' '.join(nets[p] for p in ports)} {c.name}")
    return nets


def waves_for(c, start, events):
    """Input waveforms of the timeline: measured steps ramp in r (a parameter: one deck serves
    every slew), set-up steps at the fastest slew."""
    fast = Time(ramp(SLEWS[0]))
    waves = {p: [(0.0, start[i])] for i, p in enumerate(c.inputs)}
    level = list(start)
    for t, v, k, _, _ in events:
        for i, p in enumerate(c.inputs):
            if v[i] != level[i]:
                end = t + (Time(0.0, 0, 1) if k else fast)
                waves[p] += [(t.expr(), level[i]), (end.expr(), v[i])]
                level[i] = v[i]
    return waves


def measure_arcs(c, netlist, corner, workdir, slews, loads, nxt, arclist, name, settles=None):
    """Run the timeline on one copy per load, once per slew. A slew whose outputs have not settled within a step (a
    threshold crossed after the step's end, or the output not within SETTLED of its rail at it)
    is run again with the settle time doubled. Returns ({(slew i, load j): {arc: ...}},
    [settle time of each slew, s])."""
    if settles:
        settle = list(settles)
    else:
        # a probe finds the settle time: the first slew on the largest load alone (the slowest
        # output settles in about the same time at every input slew), a seventh of a full run
        # per try, where a failed full run would cost a whole one
        s0 = SETTLE
        while isinstance(why := run_slews(c, netlist, corner, workdir, slews[:1], loads[-1:], nxt, arclist,
                                          f"{name}_probe_{s0 * 1e9:g}", {0: s0})[0], str):
            s0 *= 2
            if s0 > SETTLE_MAX:
                raise MissingCrossing(why)
            print(f"{why}: settle {s0 * 1e9:g} ns", flush=True)
        settle = [s0] * len(slews)
    out, attempt, pending = {}, 0, list(range(len(slews)))
    while pending:
        # one ngspice process per slew: the models load in 0.1 s, and a big cell's run
        # stays far inside the tool time-out
        res = {}
        for si in pending:
            res.update(run_slews(c, netlist, corner, workdir, slews, loads, nxt, arclist,
                                 f"{name}_{attempt}_{si}", {si: settle[si]}))
        attempt += 1
        again = []
        for si in pending:
            if isinstance(res[si], str):
                settle[si] *= 2
                if settle[si] > SETTLE_MAX:
                    raise MissingCrossing(res[si])
                print(f"{res[si]}: settle {settle[si] * 1e9:g} ns", flush=True)
                again.append(si)
            else:
                out.update({(si, n): v for n, v in res[si].items()})
        pending = again
    return out, settle


def run_slews(c, netlist, corner, workdir, slews, loads, nxt, arclist, name, settle):
    """One ngspice process: the runs of the slews in `settle` ({slew index: settle time}).
    {slew index: {load index: {arc: values}} or a string saying what did not settle}."""
    lines, vdd = header(c, netlist, corner)
    ports, _ = subckt(netlist, c.name)
    unknown = [p for p in ports if p not in c.pins]
    if unknown:
        raise ValueError(f"{c.name}: extracted port(s) {unknown} are not cell pins")
    start, events, tend = timeline(c, nxt, arclist)
    order = sorted(settle)
    s0, r0 = settle[order[0]], ramp(slews[order[0]])
    lines.append(f".param r={r0:.6e} s={s0:.6e}")
    nets = [copy(lines, ports, c, n, vdd, waves_for(c, start, events), load)
            for n, load in enumerate(loads)]
    blocks, saved = [], set()
    for si in order:
        sv, r = settle[si], ramp(slews[si])
        meas = []
        for n in range(len(loads)):
            for t, v, ks, dt, _ in events:
              for k in ks:
                pin, o, iedge, oedge, _, _ = arclist[k]
                e, on = ("RISE" if oedge else "FALL"), nets[n][o]
                pre, t0, t1 = f"a{k}_{n}", t.at(sv, r), (t + dt).at(sv, r)
                for frac, key in ((0.5, "t50"), (SLEW_LO, "tlo"), (SLEW_HI, "thi")):
                    meas.append(f"meas tran {pre}_{key} WHEN v({on})={frac * vdd:.4f} {e}=1 TD={t0:.6e}")
                meas.append(f"meas tran {pre}_end FIND v({on}) AT={t1:.6e}")
                meas.append(f"meas tran {pre}_q INTEG i(vdd{n}) FROM={t0:.6e} TO={t1:.6e}")
                meas.append(f"meas tran {pre}_qin INTEG i(v{pin.lower()}{n}) FROM={t0:.6e} TO={t1:.6e}")
        saved |= {w for l in meas for w in re_vec(l)}
        pre = [] if si == order[0] else [f"alterparam r={r:.6e}", f"alterparam s={sv:.6e}", "reset"]
        blocks += pre + [f'echo "SLEW {si}"', f"tran {TSTEP} {tend.at(sv, r) + 1e-10:.6e} 0 {TMAX}", *meas]
    # keep only what is measured: saving every node costs memory and time
    lines += [OPTIONS, ".save " + " ".join(sorted(saved)), ".control", *blocks, ".endc", ".end"]
    text = run_blocks("\n".join(lines) + "\n", workdir, name)
    result = {}
    for si in order:
        sv, r, slew = settle[si], ramp(slews[si]), slews[si]
        vals, per, late = text.get(si, {}), {}, None
        for n, load in enumerate(loads):
            for t, v, ks, dt, rises in events:
              for k in ks:
                pre, t0, t1 = f"a{k}_{n}", t.at(sv, r), (t + dt).at(sv, r)
                got = {key: vals.get(f"{pre}_{key}") for key in ("t50", "tlo", "thi", "end", "q", "qin")}
                pin, o, iedge, oedge = arclist[k][:4]
                # An output that starts past its first slew threshold (charge shared onto a
                # floating output in a hold state: isc_1, iscc_1) has no such crossing: its
                # transition is then twice the 50%-to-second-threshold time, and counted.
                first = "tlo" if oedge else "thi"
                second = "thi" if oedge else "tlo"
                half = False
                if got[first] is None and got["t50"] is not None and got[second] is not None:
                    got[first] = got["t50"] - (got[second] - got["t50"])
                    half = True
                where = (f"{c.name} {corner}: arc {arclist[k][:4]} at slew {slew} ns, load {load} pF, "
                         f"settle {sv * 1e9:g} ns (see {workdir}/{name}.log)")
                missing = [k2 for k2, x in got.items() if x is None]
                if set(missing) - {"t50", "tlo", "thi"}:
                    raise RuntimeError(f"{where}: no {missing}")
                if missing:
                    late = late or f"{where}: no {missing}"
                    continue
                if got[second] > t1 or abs(got["end"] - oedge * vdd) > SETTLED * vdd:
                    late = late or f"{where}: not settled at the step's end ({got['end']:.3f} V)"
                    continue
                t_in = t0 + r / 2
                # the supply energy of the step, less C_load*VDD^2 for every output that
                # rises in it; leakage (DC, leakage_states()) is taken off later; a step that
                # gives arcs on several outputs shares what is left among them
                per.setdefault(n, {})[k] = {
                    "delay": (got["t50"] - t_in) * 1e9, "transition": abs(got["thi"] - got["tlo"]) * 1e9,
                    "e_sup": -got["q"] * vdd, "t_step": t1 - t0,
                    "e_load": len(rises) * load * 1e-12 * vdd ** 2, "share": len(ks),
                    "cin": abs(got["qin"]) / vdd * 1e12,  # pF
                    "state": list(v), "half_swing": half}
        result[si] = late or per
    return result


class MissingCrossing(RuntimeError):
    """An output did not reach a threshold within its step."""


def run_blocks(deck, workdir, name):
    """Run a deck whose control block echoes `SLEW i` before each run: {i: {name: value}}."""
    ngspice(deck, workdir, name)
    out, cur = {}, None
    for l in (Path(workdir) / f"{name}.log").read_text(errors="replace").splitlines():
        m = re.match(r"^SLEW (\d+)", l)
        if m:
            cur = out.setdefault(int(m.group(1)), {})
            continue
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", l)
        if m and cur is not None:
            cur[m.group(1).lower()] = float(m.group(2))
    return out


def leakage_states(c, netlist, corner, workdir, nxt, arclist):
    """{input vector: [leakage, W]} of every state the walk measures an arc into: a DC operating
    point of a copy held there. Every such state is forced by its inputs (the arc's output
    moved), so the operating point is unique; each copy's outputs are checked against the model
    all the same. A transient is no substitute: its current at one instant, or its mean over
    the last 4 ns of a 12 ns step, read xor2_1 3-10x above DC, and even after 1 us of hold
    dnul_1 read 2-3x above (slow nodes still creep)."""
    lines, vdd = header(c, netlist, corner)
    ports, _ = subckt(netlist, c.name)
    start, events, _ = timeline(c, nxt, arclist)
    states, st = set(), nxt(start, (0,))
    for t, v, ks, dt, rises in events:
        st = nxt(v, st)
        if ks:
            states.add((tuple(v), tuple(st)))
    states = sorted(states)
    echo = []
    for i, (v, st) in enumerate(states):
        nets = copy(lines, ports, c, f"L{i}", vdd, {p: [(0.0, v[n])] for n, p in enumerate(c.inputs)}, LOADS[0])
        echo.append(f'echo "RESULT lk{i} $&i(vddL{i})"')
        echo += [f'echo "RESULT out{i}_{j} $&v({nets[o]})"' for j, o in enumerate(c.outputs)]
    lines += [".control", "op", *echo, ".endc", ".end"]
    vals = ngspice("\n".join(lines) + "\n", workdir, f"leak_{corner}")
    out = {}
    for i, (v, st) in enumerate(states):
        got = [vals.get(f"out{i}_{j}") for j in range(len(c.outputs))]
        if None in got or [int(x > vdd / 2) for x in got] != list(st):
            raise RuntimeError(f"{c.name} {corner}: DC state at inputs {v} gives outputs {got}, "
                               f"the model {st} ({workdir}/leak_{corner}.log)")
        out.setdefault(v, []).append(-vals[f"lk{i}"] * vdd)
    return out


def leakage_only(c, netlist, corner, workdir):
    lines, vdd = header(c, netlist, corner)
    ports, _ = subckt(netlist, c.name)
    nets = {p: {"VPWR": "vdd", "VPB": "vdd"}.get(p, "0") for p in C.POWER_PINS}
    nets.update({o: o.lower() for o in c.outputs})
    lines += [f"Vdd vdd 0 {vdd}", f"X0 {' '.join(nets[p] for p in ports)} {c.name}",
              ".control", "op", 'echo "RESULT leak $&i(vdd)"', ".endc", ".end"]
    vals = ngspice("\n".join(lines) + "\n", workdir, f"leak_{corner}")
    if "leak" not in vals:
        raise RuntimeError(f"{c.name} {corner}: no leakage result ({workdir})")
    return abs(vals["leak"]) * vdd * 1e9


# ---- D-latch constraints ------------------------------------------------------------------------
def constraint_cases(c, model):
    """[(name, related slew, constrained slew, data edge)] of a D latch."""
    cases = []
    for kind in ("setup", "hold"):
        for e in (1, 0):
            for gi in CON_SLEWS:
                for di in CON_SLEWS:
                    cases.append((kind, gi, di, e))
    for e in (1, 0):
        cases.append(("pulse", CON_SLEWS[0], CON_SLEWS[0], e))
    return cases


def case_waves(case, off, en, vdd_unused=None):
    """(data wave, gate wave, time to read Q, expected Q) of one constraint case at offset `off`
    (s). setup: data toggles `off` before the closing gate edge (50% to 50%); hold: data toggles
    `off` after it, and Q must keep the old value; pulse: the gate is open for `off`."""
    kind, gi, di, e = case
    rg, rd = ramp(SLEWS[gi]), ramp(SLEWS[di])
    on, off_v = en, 1 - en
    t_close = 3e-9
    if kind == "pulse":
        t_open = 4e-9
        gate = [(0, on), (1e-9, on), (1e-9 + rg, off_v), (t_open, off_v), (t_open + rg, on),
                (t_open + rg + off, on), (t_open + 2 * rg + off, off_v)]
        data = [(0, 1 - e), (2e-9, 1 - e), (2e-9 + rd, e)]
        return data, gate, t_open + 2 * rg + off + 1.5e-9, e
    gate = [(0, on), (t_close - rg / 2, on), (t_close + rg / 2, off_v)]
    t_d = t_close - off if kind == "setup" else t_close + off
    data = [(0, 1 - e), (t_d - rd / 2, 1 - e), (t_d + rd / 2, e)]
    return data, gate, max(t_close, t_d) + rd + 1.5e-9, (e if kind == "setup" else 1 - e)


def constraints(c, netlist, corner, workdir, model):
    """{case: least passing offset (ns)} by a bracketed search over SEARCH_RUNS rounds. Each
    case is a deck of its own in every round: ngspice's cost per copy grows with the copies in
    a deck (dnulk_1's 18 cases at tt: 29 CPU s in one deck, 10 s as 18 decks, Q at the read
    time the same to 1e-4 V), and a pass/fail does not need the time steps of the others."""
    _, k, en, d = model
    ports, _ = subckt(netlist, c.name)
    cases = constraint_cases(c, model)
    lo = {cs: max(CON_RANGE[0], 0.0) if cs[0] == "pulse" else CON_RANGE[0] for cs in cases}
    hi = {cs: CON_RANGE[1] for cs in cases}
    for r in range(SEARCH_RUNS):
        for ci, cs in enumerate(cases):
            lines, vdd = header(c, netlist, corner)
            probes, meas, tend = [], [], 0
            for j in range(SEARCH_K):
                off = lo[cs] + (hi[cs] - lo[cs]) * (j + 1) / (SEARCH_K + 1)
                data, gate, t_read, want = case_waves(cs, off, en)
                tag = f"c{ci}_{j}"
                waves = {d: data, k: gate}
                nets = copy(lines, ports, c, tag, vdd, waves, LOADS[0])
                meas.append(f".meas tran {tag} FIND v({nets[c.outputs[0]]}) AT={t_read:.6e}")
                probes.append((off, tag, want))
                tend = max(tend, t_read)
            save = sorted({w for l in meas for w in re_vec(l)})
            lines += meas + [".save " + " ".join(save), f".tran {CON_TSTEP} {tend + 1e-10:.6e}", ".end"]
            vals = ngspice("\n".join(lines) + "\n", workdir, f"con_{corner}_{r}_{ci}")
            res = [(off, (vals[tag] > vdd / 2) == bool(want)) for off, tag, want in probes]
            # the bracket: the largest failing offset below the smallest passing one
            passing = [o for o, ok in res if ok]
            if not passing:
                lo[cs] = res[-1][0]
                continue
            first = min(passing)
            fails = [o for o, ok in res if not ok and o < first]
            hi[cs] = first
            lo[cs] = max(fails) if fails else lo[cs]
    for cs in cases:
        if hi[cs] >= CON_RANGE[1]:
            raise RuntimeError(f"{c.name} {corner}: {cs} passes nowhere in {CON_RANGE}")
    return {"|".join(map(str, cs)): hi[cs] * 1e9 for cs in cases}


# ---- one cell, one corner ----------------------------------------------------------------------
def characterize(c, netlist, corner):
    t0 = time.time()
    work = BUILD / "char" / c.name / corner
    work.mkdir(parents=True, exist_ok=True)
    res = {"cell": c.name, "corner": corner, "kind": c.kind, "area": c.area,
           "slews": list(SLEWS), "loads": list(LOADS)}
    if c.kind not in ("logic", "state"):
        res["leakage"] = sig(leakage_only(c, netlist, corner, work))
        res["seconds"] = round(time.time() - t0, 1)
        return res
    table = behaviour(c, work)
    nxt = step_fn(c, table)
    if c.kind == "state":
        res["model"] = list(latch_model(c, nxt))
    arclist = arcs(c, nxt)
    m, settles = measure_arcs(c, netlist, corner, work, SLEWS, LOADS, nxt, arclist, f"arcs_{corner}")
    res["settle_ns"] = [round(x * 1e9, 3) for x in settles]
    res["arcs"] = []
    for k, (pin, o, iedge, oedge, combo, prior) in enumerate(arclist):
        grid = lambda key: [[sig(m[(si, li)][k][key]) for li in range(len(LOADS))]
                            for si in range(len(SLEWS))]
        res["arcs"].append({"pin": pin, "output": o, "in_edge": iedge, "out_edge": oedge,
                            "context": dict(zip(c.inputs, combo)),
                            "prior": None if prior is None else prior[0],
                            "delay": grid("delay"), "transition": grid("transition")})
    res["half_swing_points"] = sum(x["half_swing"] for p in m.values() for x in p.values())
    cap = m[CAP_POINT]
    res["pin_cap"] = {p: sig(max(cap[k]["cin"] for k, a in enumerate(arclist) if a[0] == p))
                      for p in c.inputs if any(a[0] == p for a in arclist)}
    leaks = leakage_states(c, netlist, corner, work, nxt, arclist)
    leak = {v: sum(x) / len(x) for v, x in leaks.items()}
    res["leakage_states"] = [{"when": dict(zip(c.inputs, v)), "value": sig(w * 1e9)}  # nW
                             for v, w in sorted(leak.items())]
    res["leakage"] = sig(sum(leak.values()) / len(leak) * 1e9)
    # internal energy of each point: supply energy above the leakage of the state the step
    # leads to, less the load's charge, shared among the step's arcs
    for k, a in enumerate(res["arcs"]):
        a["energy"] = [[sig((p["e_sup"] - leak[tuple(p["state"])] * p["t_step"] - p["e_load"]) / p["share"] * 1e12)
                        for p in (m[(si, li)][k] for li in range(len(LOADS)))] for si in range(len(SLEWS))]
    if c.kind == "state" and res["model"][0] == "dlatch":
        res["constraints"] = {k2: sig(v) for k2, v in
                              constraints(c, netlist, corner, work, res["model"]).items()}
    res["seconds"] = round(time.time() - t0, 1)
    return res


def main(cell, netlist, corner, out):
    """One cell at one corner; `corners` alone prints corner:library-name pairs (for make)."""
    c = C.get(cell)
    if corner not in CORNERS:
        sys.exit(f"unknown corner '{corner}'; corners are {', '.join(CORNERS)}")
    if not Path(netlist).exists():
        sys.exit(f"no extracted netlist {netlist}: run make pex first")
    write_json(out, characterize(c, netlist, corner))


if __name__ == "__main__":
    if sys.argv[1:] == ["corners"]:
        print(" ".join(f"{k}:{v[3]}" for k, v in CORNERS.items()))
        sys.exit(0)
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
