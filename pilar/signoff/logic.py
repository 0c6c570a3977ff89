"""Logic bench (reports/logic.md): rise/fall balance of every input-to-output arc, and each
bench cell beside the kit cells it declares (Cell.kit), all Magic-extracted with parasitic
capacitance (kit cells from $PDK_ROOT's GDS at run time) and simulated in one ngspice deck per
corner, each measurement on its own copy of each cell, Cell.load on the output.

  arc          an input and a value of the other inputs for which the output follows it; every
               such side vector is an arc (the XORs: all of them)
  input        an ideal source, 0-100% ramp in EDGE (50 ps), one edge per copy
  delay        input 50% to output 50% (the output's last 50% crossing, so a glitch on the way
               is not mistaken for the edge)
  transition   output 20% to 80% (rising) / 80% to 20% (falling), last crossing
  ratio        rise / fall of the delay and of the transition, per arc; RATIO_BAND at tt
  energy       supply energy per output transition (load included), mean over every arc edge
  leakage      static supply current, mean over every input vector

  python -m pilar.signoff.logic CELL PEX.spice OUT.json     one bench cell and its kit cells
  python -m pilar.signoff.logic report                      reports/logic.md from the results
"""
import itertools
import json
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.signoff.compare import area, kit_netlist
from pilar.signoff.extract import subckt
from pilar.signoff.sim import ngspice
from pilar.signoff import tools
from pilar.signoff.tools import BUILD, ROOT, pdk, write_json, models

CORNERS = {k: tools.CORNERS[k] for k in ("tt", "ss")}
EDGE = 50e-12
T_EDGE = 1e-9            # input edge time
T_END = 4e-9             # every output has settled well before (slowest arc at ss < 1 ns)
RATIO_BAND = (0.9, 1.1)
LO, HI = 0.2, 0.8        # transition thresholds (fractions of VDD)


def evaluate(expr, values):
    """A cell function ('!(A^B)', 'A&B|C', ...) on 0/1 values."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), expr).replace("!", "1^")
    if not re.fullmatch(r"[01^&|() ]+", py):
        raise ValueError(f"cannot evaluate cell function {expr!r}")
    return eval(py) & 1                        # only 0, 1 and ^ & | ( ) remain


def arcs(cell):
    """(input, side vector, output, positive) of every arc: positive when the output follows the
    input's direction."""
    out = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            for o in cell.outputs:
                lo, hi = (evaluate(cell.function[o], {**side, pin: v}) for v in (0, 1))
                if lo != hi:
                    out.append((pin, side, o, hi == 1))
    return out


def off_band(arcs):
    """(arc, ratio name, value) of every ratio outside RATIO_BAND (or not measured)."""
    lo, hi = RATIO_BAND
    return [(a["arc"], k, a[k]) for a in arcs for k in ("delay_ratio", "tran_ratio")
            if a[k] is None or not lo <= a[k] <= hi]


def set_widths(netlist, device, width, out):
    """A damaged copy of a netlist: every `device` made `width` wide (tests/cases/logic_*;
    a width the kit's model bins cover)."""
    text = Path(netlist).read_text()
    pat = re.compile(rf"^(X\S*\s.*\b{re.escape(device)}\b.*?\bw=)([\d.]+)", re.M)
    text, n = pat.subn(lambda m: f"{m.group(1)}{width}", text)
    if not n:
        raise ValueError(f"{netlist} has no {device} to scale")
    Path(out).write_text(text)
    return out


def arc_name(pin, side, o):
    return f"{pin}->{o}" + (" (" + " ".join(f"{k}={v}" for k, v in side.items()) + ")" if side else "")


class Deck:
    def __init__(self, corner, netlists):
        lib, self.vdd, temp = CORNERS[corner]
        self.lines = [f"* logic bench at {corner}",
                      models(lib), tools.KLU,
                      *(f".include {Path(n).resolve()}" for n in netlists.values()),
                      f".temp {temp}"]
        self.ports = {c: subckt(n, c)[0] for c, n in netlists.items()}
        self.meas, self.k = [], 0

    def copy(self, cell, levels, load, edge_pin=None, rising=True):
        """A copy of `cell` on its own supply; inputs held at `levels`, except edge_pin, which
        makes one edge at T_EDGE. Returns (k, output node prefix)."""
        k = self.k
        self.k += 1
        v = self.vdd
        self.lines.append(f"Vdd{k} vdd{k} 0 {v}")
        nets = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
        for p, lvl in levels.items():
            nets[p] = f"{p.lower()}{k}"
            if p == edge_pin:
                a, b = (0, v) if rising else (v, 0)
                self.lines.append(f"V{p}{k} {nets[p]} 0 PWL(0 {a} {T_EDGE:.3e} {a} "
                                  f"{T_EDGE + EDGE:.4e} {b})")
            else:
                self.lines.append(f"V{p}{k} {nets[p]} 0 {lvl * v}")
        for p in self.ports[cell]:
            if p not in nets:                  # an output
                nets[p] = f"{p.lower()}{k}"
                self.lines.append(f"Cl{p}{k} {nets[p]} 0 {load}")
        unknown = [p for p in self.ports[cell] if p not in nets]
        if unknown:
            raise RuntimeError(f"{cell}: extracted port(s) {unknown} are not cell pins")
        self.lines.append(f"X{k} {' '.join(nets[p] for p in self.ports[cell])} {cell}")
        return k


def measure(cell, corner, netlists, workdir):
    d = Deck(corner, netlists)
    v = d.vdd
    plan = {}
    for name in netlists:
        plan[name] = {"arcs": [], "leak": []}
        for pin, side, o, pos in arcs(cell):
            pair = {}
            for rising in (True, False):
                k = d.copy(name, {**side, pin: 0 if rising else 1}, cell.load, pin, rising)
                out_rises = rising == pos
                inp, out = f"v({pin.lower()}{k})", f"v({o.lower()}{k})"
                ie, oe = ("RISE" if rising else "FALL"), ("RISE" if out_rises else "FALL")
                t0, t1 = (LO, HI) if out_rises else (HI, LO)
                d.meas += [
                    f".meas tran d{k} TRIG {inp} VAL={v / 2} {ie}=1 TARG {out} VAL={v / 2} {oe}=LAST",
                    f".meas tran t{k} TRIG {out} VAL={t0 * v} {oe}=LAST TARG {out} VAL={t1 * v} {oe}=LAST",
                    f".meas tran e{k} INTEG par('-i(vdd{k})*{v}') FROM={T_EDGE - 0.1e-9:.3e} TO={T_END:.3e}"]
                pair["rise" if out_rises else "fall"] = k
            plan[name]["arcs"].append((arc_name(pin, side, o), pair))
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            k = d.copy(name, dict(zip(cell.inputs, bits)), cell.load)
            d.meas.append(f".meas tran l{k} FIND i(vdd{k}) AT={T_END:.3e}")
            plan[name]["leak"].append(k)
    d.lines += d.meas + [f".tran 2p {T_END:.3e}", ".end"]
    vals = ngspice("\n".join(d.lines) + "\n", workdir, f"logic_{corner}")
    res = {}
    for name, p in plan.items():
        get = lambda key: vals.get(key)
        rows, energies = [], []
        for arc, pair in p["arcs"]:
            r, f = pair["rise"], pair["fall"]
            dr, df, tr, tf = get(f"d{r}"), get(f"d{f}"), get(f"t{r}"), get(f"t{f}")
            ok = None not in (dr, df, tr, tf)
            rows.append({"arc": arc,
                         "rise_delay_ps": dr and dr * 1e12, "fall_delay_ps": df and df * 1e12,
                         "rise_tran_ps": tr and tr * 1e12, "fall_tran_ps": tf and tf * 1e12,
                         "delay_ratio": dr / df if ok else None,
                         "tran_ratio": tr / tf if ok else None})
            energies += [get(f"e{r}"), get(f"e{f}")]
        leaks = [get(f"l{k}") for k in p["leak"]]
        delays = [x for row in rows for x in (row["rise_delay_ps"], row["fall_delay_ps"])]
        res[name] = {
            "arcs": rows,
            "worst_delay_ps": None if None in delays else max(delays),
            "energy_fJ": None if None in energies else sum(energies) / len(energies) * 1e15,
            "leakage_pA": None if None in leaks else -sum(leaks) / len(leaks) * 1e12,
        }
    return res


def main(cell_name, netlist, out):
    t0 = time.time()
    cell = C.get(cell_name)
    if not cell.load:
        sys.exit(f"{cell_name} is not a logic-bench cell (no load declared in pilar/cells.py)")
    if not Path(netlist).exists():
        sys.exit(f"no extracted netlist {netlist}: run make pex first")
    work = BUILD / "logic" / cell_name
    work.mkdir(parents=True, exist_ok=True)
    netlists = {cell_name: Path(netlist)}
    for kit in cell.kit:
        netlists[kit] = kit_netlist(work / kit, kit)
    res = {"cell": cell_name, "load_fF": cell.load * 1e15, "edge_ps": EDGE * 1e12,
           "ratio_band": RATIO_BAND, "thresholds": {"delay": 0.5, "transition": [LO, HI]},
           "area_um2": {n: area(n) for n in netlists}}
    for corner in CORNERS:
        res[corner] = measure(cell, corner, netlists, work)
    res["seconds"] = round(time.time() - t0, 1)
    write_json(out, res)


def fmt(x, spec=".1f"):
    return "-" if x is None else format(x, spec)


def report():
    """reports/logic.md from build/signoff/<cell>/logic.json of every bench cell."""
    cells = [c for c in C.CELLS if c.load]
    lines = ["# Logic bench: rise/fall balance and the kit neighbours", "",
             "Generated by `make logic` (pilar/signoff/logic.py). Every cell Magic-extracted with "
             "parasitic capacitance (kit cells from the kit GDS at run time), ngspice with the "
             "kit models, ideal input sources with 50 ps 0-100% edges, the load on the output "
             "(5 fF for _1, 10 fF for _2). Delay 50% to 50%; transition 20% to 80%. An arc is an "
             "input with the other inputs held at one sensitizing value. Ratios are rise / fall; "
             f"the target is [{RATIO_BAND[0]}, {RATIO_BAND[1]}] at tt.", ""]
    results = {}
    for c in cells:
        p = BUILD / "signoff" / c.name / "logic.json"
        results[c.name] = json.loads(p.read_text()) if p.exists() else None
    lines += ["## Rise/fall ratio of every arc (tt; ss for information)", "",
              "| cell | arc | rise delay (ps) | fall delay (ps) | delay ratio | rise tran (ps) "
              "| fall tran (ps) | tran ratio | delay ratio ss | tran ratio ss | in band (tt) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        r = results[c.name]
        if not r:
            lines.append(f"| {c.name} | missing | | | | | | | | | |")
            continue
        for a, s in zip(r["tt"][c.name]["arcs"], r["ss"][c.name]["arcs"]):
            band = all(x is not None and RATIO_BAND[0] <= x <= RATIO_BAND[1]
                       for x in (a["delay_ratio"], a["tran_ratio"]))
            lines.append(f"| {c.name} | {a['arc']} | {fmt(a['rise_delay_ps'])} | "
                         f"{fmt(a['fall_delay_ps'])} | {fmt(a['delay_ratio'], '.3f')} | "
                         f"{fmt(a['rise_tran_ps'])} | {fmt(a['fall_tran_ps'])} | "
                         f"{fmt(a['tran_ratio'], '.3f')} | {fmt(s['delay_ratio'], '.3f')} | "
                         f"{fmt(s['tran_ratio'], '.3f')} | {'yes' if band else 'NO'} |")
    lines += ["", "## Beside the kit", "",
              "Worst delay: the largest rise or fall delay over every arc. Ratio range: the "
              "smallest and largest delay ratio over the arcs. Energy: supply energy per output "
              "transition, load included, mean over every arc's rising and falling edge. "
              "Leakage: static supply current, mean over every input vector.", "",
              "| cell | area (um2) | corner | worst delay (ps) | delay ratio range | "
              "tran ratio range | energy per transition (fJ) | leakage (pA) |",
              "|---|---|---|---|---|---|---|---|"]
    for c in cells:
        r = results[c.name]
        if not r:
            continue
        for name in [c.name, *c.kit]:
            for corner in CORNERS:
                m = r[corner][name]
                dr = [a["delay_ratio"] for a in m["arcs"] if a["delay_ratio"] is not None]
                tr = [a["tran_ratio"] for a in m["arcs"] if a["tran_ratio"] is not None]
                lines.append(f"| {name} | {r['area_um2'][name]:.2f} | {corner} | "
                             f"{fmt(m['worst_delay_ps'])} | "
                             f"{fmt(min(dr, default=None), '.2f')}-{fmt(max(dr, default=None), '.2f')} | "
                             f"{fmt(min(tr, default=None), '.2f')}-{fmt(max(tr, default=None), '.2f')} | "
                             f"{fmt(m['energy_fJ'])} | {fmt(m['leakage_pA'])} |")
    lines += ["", "Area target (no larger than the kit neighbour, kit areas from the kit LEF): " +
              "; ".join(f"{c.name} {results[c.name]['area_um2'][c.name]:.2f} vs {k.split('__')[-1]} "
                        f"{results[c.name]['area_um2'][k]:.2f} um2 "
                        f"{'met' if results[c.name]['area_um2'][c.name] <= results[c.name]['area_um2'][k] + 1e-6 else 'not met (row ' + c.name.split('__')[1] + '-area of unmet.toml)'}"
                        for c in cells if results[c.name] for k in c.kit) + "."]
    lines += ["", "Bench time per cell (s, tt and ss, with the kit extraction): " +
              ", ".join(f"{n} {r['seconds']}" for n, r in results.items() if r), ""]
    out = ROOT / "reports" / "logic.md"
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(out)


if __name__ == "__main__":
    if sys.argv[1:] == ["report"]:
        report()
    elif len(sys.argv) == 4:
        main(*sys.argv[1:])
    else:
        sys.exit(__doc__)
