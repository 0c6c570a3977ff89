"""Simulation of the macro at tt and ss: our cells' Magic-extracted netlists (with their
parasitic capacitance, build/signoff/<cell>/pex.spice) wired by the structural netlist, in
ngspice, against the behavioural model (macros/pilar_regs4x8/pilar_regs4x8.v) in iverilog on the
same sequence. The wiring between cells is ideal (no routed macro yet: see reports/macro.md).

Sequence (one write per step of PERIOD): A, D and PINJ change at the step's start, WE is high
from WE_AT for WE_LEN, outputs are sampled at the step's end and compared with the model:
  1. every word written, 0 and 1 equal (EQ), then read back (Q is every word's output);
  2. compare cases: word 0 smaller / greater than word 1 by the lowest bit only, by the highest
     bit only, and by several bits; equal again;
  3. error injection: word 2 written with PINJ = 1 (PERR2 alone must rise), then rewritten;
  4. parity-tree skew: per word, nine writes that each change one stored bit alone (D bit b
     flipped with PINJ flipped, so the parity bit keeps its value; last, PINJ alone flips the
     parity bit): PERR<w> toggles once per write, and the delay from that bit's Q to PERR<w>
     is measured.

  python -m pilar.macro.sim CORNER OUT.json        the whole sequence (make macro-full)
  python -m pilar.macro.sim quick_CORNER OUT.json  without the skew steps (make macro, make test)
  python -m pilar.macro.sim logic OUT.json     structure (library Verilog) against the model
"""
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from pilar.macro import netlist as N
from pilar.signoff import tools
from pilar.signoff.extract import subckt
from pilar.signoff.tools import BUILD, ROOT, models, run, write_json

PERIOD = 4e-9
WE_AT, WE_LEN = 0.5e-9, 1.5e-9
EDGE = 50e-12
LOAD = 5e-15            # on every macro output
HIGH, LOW = 0.9, 0.1
W = BUILD / "macro" / "sim"
MODEL = ROOT / "macros" / N.TOP / f"{N.TOP}.v"
CELLS = sorted({c for _, c, _ in N.instances()})


def sequence(skew=True):
    """[(name, address, data, pinj, skew)] steps; skew = (word, bit) for the tree steps
    (left out with skew=False: the quick bench of `make test`)."""
    s = []
    init = {0: 0x5A, 1: 0x5A, 2: 0xC3, 3: 0x3C}
    for w, d in init.items():
        s.append((f"write w{w}", w, d, 0, None))
    for name, w, d in (("w0 < w1 by the lowest bit", 1, 0x5B),
                       ("w0 > w1 by the lowest bit", 0, 0x5C), ("w1 = w0", 1, 0x5C),
                       ("w0 > w1 by the highest bit", 0, 0xDC),
                       ("w1 = w0 = 0xDC", 1, 0xDC), ("w0 < w1 by the highest bit", 0, 0x5C),
                       ("w0 < w1 in several bits", 0, 0x13), ("w0 > w1 in several bits", 0, 0xF0),
                       ("w1 = 0xFF, w0 < w1", 1, 0xFF), ("w0 = 0x00", 0, 0x00)):
        s.append((name, w, d, 0, None))
    s.append(("inject on w2", 2, 0xC3, 1, None))
    s.append(("rewrite w2", 2, 0xC3, 0, None))
    data = {0: 0x00, 1: 0xFF, 2: 0xC3, 3: 0x3C}
    for w in range(N.WORDS if skew else 0):
        d, pinj = data[w], 0
        for b in range(N.BITS + 1):
            if b < N.BITS:
                d ^= 1 << b
            pinj ^= 1
            s.append((f"skew w{w} bit {b if b < N.BITS else 'P'}", w, d, pinj, (w, b)))
    return s


def inputs_at(step):
    _, a, d, pinj, _ = step
    v = {f"D{b}": (d >> b) & 1 for b in range(N.BITS)}
    v.update(A0=a & 1, A1=(a >> 1) & 1, PINJ=pinj)
    return v


def expected(seq, workdir):
    """Outputs of the behavioural model sampled at the end of every step (iverilog)."""
    L = ["`timescale 1ns / 1ps", "module tb;", *(f"  reg {p} = 0;" for p in N.INPUTS),
         *(f"  wire {o};" for o in N.OUTPUTS),
         f"  {N.TOP} dut({', '.join(f'.{p}({p})' for p in N.INPUTS + N.OUTPUTS)});",
         "  initial begin"]
    for st in seq:
        L += [f"    {p} = {v};" for p, v in inputs_at(st).items()]
        L += [f"    #{WE_AT * 1e9:g} WE = 1;", f"    #{WE_LEN * 1e9:g} WE = 0;",
              f"    #{(PERIOD - WE_AT - WE_LEN) * 1e9 - 0.1:g};",
              '    $display("V ' + " ".join("%b" for _ in N.OUTPUTS) + '"'
              + "".join(f", {o}" for o in N.OUTPUTS) + ");", "    #0.1;"]
    L += ["  end", "endmodule"]
    (workdir / "tb.v").write_text("\n".join(L) + "\n")
    run(["iverilog", "-o", "tb.vvp", "tb.v", str(MODEL)], workdir, "iverilog.log")
    run(["vvp", "tb.vvp"], workdir, "vvp.log")
    rows = [l.split()[1:] for l in (workdir / "vvp.log").read_text().splitlines() if l.startswith("V ")]
    assert len(rows) == len(seq), (len(rows), len(seq))
    return [dict(zip(N.OUTPUTS, r)) for r in rows]


def pwl(levels, vdd, start_at=0.0):
    pts = [f"0 {levels[0] * vdd}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * PERIOD + start_at
            pts += [f"{t:.4e} {levels[k - 1] * vdd}", f"{t + EDGE:.4e} {levels[k] * vdd}"]
    return f"PWL({' '.join(pts)})"


PROBES = ([f"G{w}{h}" for w in range(N.WORDS) for h in "AB"] + [f"QP{w}" for w in range(N.WORDS)] + ["PD", "WE"])


def nn(net):
    """Deck node name of a macro net: prefixed, since ngspice's control language reads names
    such as eq and gt as comparison operators (wrdata of v(eq) is a syntax error)."""
    return "VGND" if net == "VGND" else "VPWR" if net == "VPWR" else f"n_{net.lower()}"


def deck(seq, corner, out):
    lib, vdd, temp = tools.CORNERS[corner]
    L = [f"* {N.TOP} at {corner}: extracted cells, ideal wiring", models(lib), tools.KLU]
    L += [f".include {BUILD / 'signoff' / c / 'pex.spice'}" for c in CELLS]
    L += [f".temp {temp}", "Vdd VPWR 0 " + str(vdd), "Vgnd VGND 0 0"]
    ports = {c: subckt(BUILD / "signoff" / c / "pex.spice", c)[0] for c in CELLS}
    for name, cell, pins in N.instances():
        conn = {**pins, **N.power_pins(cell)}
        L.append(f"X{name} {' '.join(nn(conn[p]) for p in ports[cell])} {cell}")
    steps = [inputs_at(s) for s in seq]
    for p in N.INPUTS:
        if p == "WE":
            pts = ["0 0"]
            for k in range(len(seq)):
                t = k * PERIOD + WE_AT
                pts += [f"{t:.4e} 0", f"{t + EDGE:.4e} {vdd}",
                        f"{t + WE_LEN:.4e} {vdd}", f"{t + WE_LEN + EDGE:.4e} 0"]
            L.append(f"V{p} {nn(p)} 0 PWL({' '.join(pts)})")
        else:
            L.append(f"V{p} {nn(p)} 0 {pwl([s[p] for s in steps], vdd)}")
    for o in N.OUTPUTS:
        L.append(f"Cl_{o} {nn(o)} 0 {LOAD}")
    vecs = list(N.OUTPUTS) + PROBES
    L += [".options savecurrents=0", ".control", "set wr_singlescale", "set wr_vecnames",
          f"save {' '.join(f'v({nn(v)})' for v in vecs)}",
          f"tran 10p {len(seq) * PERIOD:.4e} 0 100p",
          f"wrdata {out} {' '.join(f'v({nn(v)})' for v in vecs)}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs, vdd


def cross(t, v, level, after, before=None, rising=None):
    """First crossing time of `level` in (after, before), by linear interpolation."""
    i0 = np.searchsorted(t, after)
    i1 = len(t) if before is None else np.searchsorted(t, before)
    a, b = v[i0:i1 - 1], v[i0 + 1:i1]
    up = (a < level) & (b >= level)
    dn = (a > level) & (b <= level)
    m = up if rising is True else dn if rising is False else (up | dn)
    idx = np.nonzero(m)[0]
    if not len(idx):
        return None
    j = i0 + idx[0]
    return float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j]))


def slew(t, v, vdd, t50, rising):
    lo, hi = 0.2 * vdd, 0.8 * vdd
    win = (t50 - 2e-9, t50 + 2e-9)
    a = cross(t, v, lo if rising else hi, *win, rising=rising)
    b = cross(t, v, hi if rising else lo, *win, rising=rising)
    return None if a is None or b is None else abs(b - a)


def analyse(seq, want, wave, vdd):
    t = wave["time"]
    res = {"mismatches": [], "delays": {}, "skew": {}, "steps": len(seq)}
    sample = lambda name, k: np.interp((k + 1) * PERIOD - 0.1e-9, t, wave[name])
    delays = {o: {"rise": [], "fall": [], "rise_tr": [], "fall_tr": []} for o in N.OUTPUTS}
    gate_q, we_q, q_cmp, skew = [], [], [], {w: [] for w in range(N.WORDS)}
    for k, st in enumerate(seq):
        t0 = k * PERIOD
        t_we = t0 + WE_AT + EDGE / 2
        for o in N.OUTPUTS:
            v = sample(o, k)
            got = "1" if v > HIGH * vdd else "0" if v < LOW * vdd else "x"
            if want[k][o] == "x":        # a word not yet written: any level
                continue
            if got != want[k][o]:
                res["mismatches"].append({"step": k, "name": st[0], "output": o,
                                          "want": want[k][o], "got": round(float(v), 3)})
            prev = want[k - 1][o] if k else None
            if prev in ("0", "1") and want[k][o] in ("0", "1") and prev != want[k][o]:
                rising = want[k][o] == "1"
                tc = cross(t, wave[o], vdd / 2, t0, t0 + PERIOD, rising=rising)
                if tc is None:
                    continue
                kind = "rise" if rising else "fall"
                delays[o][kind].append(tc - t_we)
                tr = slew(t, wave[o], vdd, tc, rising)
                if tr:
                    delays[o][kind + "_tr"].append(tr)
                if o.startswith("Q"):
                    w = st[1]
                    tg = cross(t, wave[f"G{w}{'A' if int(o.split('_')[1]) < 5 else 'B'}"], vdd / 2,
                               t0, t0 + PERIOD, rising=True)
                    gate_q.append(tc - tg)
                    we_q.append(tc - t_we)
        # compare: from the last changing bit of words 0 / 1 to EQ / GT
        qs = [cross(t, wave[f"Q{st[1]}_{b}"], vdd / 2, t0, t0 + PERIOD) for b in range(N.BITS)] \
            if st[1] in (0, 1) else []
        qs = [x for x in qs if x is not None]
        if qs:
            for o in ("EQ", "GT"):
                tc = cross(t, wave[o], vdd / 2, max(qs), t0 + PERIOD)
                if tc is not None:
                    q_cmp.append((o, tc - max(qs)))
        if st[4] is not None:
            w, b = st[4]
            src = f"Q{w}_{b}" if b < N.BITS else f"QP{w}"
            ts = cross(t, wave[src], vdd / 2, t0, t0 + PERIOD)
            tp = cross(t, wave[f"PERR{w}"], vdd / 2, t0, t0 + PERIOD)
            skew[w].append({"bit": b if b < N.BITS else "P",
                            "q_to_perr_ps": None if ts is None or tp is None else round((tp - ts) * 1e12, 1),
                            "we_to_perr_ps": None if tp is None else round((tp - t_we) * 1e12, 1)})
    ps = lambda xs: round(max(xs) * 1e12, 1) if xs else None
    res["outputs"] = {}
    for o, d in delays.items():
        r, f = ps(d["rise"]), ps(d["fall"])
        rt, ft = ps(d["rise_tr"]), ps(d["fall_tr"])
        res["outputs"][o] = {"we_rise_ps": r, "we_fall_ps": f,
                             "delay_ratio": round(r / f, 3) if r and f else None,
                             "rise_tr_ps": rt, "fall_tr_ps": ft,
                             "transition_ratio": round(rt / ft, 3) if rt and ft else None}
    span = lambda xs: {"min": round(min(xs) * 1e12, 1), "max": round(max(xs) * 1e12, 1)} if xs else None
    res["gate_to_q_ps"] = span(gate_q)
    res["we_to_q_ps"] = span(we_q)
    res["q_to_compare_ps"] = {o: round(max(d for oo, d in q_cmp if oo == o) * 1e12, 1)
                              for o in ("EQ", "GT") if any(oo == o for oo, _ in q_cmp)}
    for w, rows in skew.items():
        ds = [r["q_to_perr_ps"] for r in rows if r["q_to_perr_ps"] is not None]
        res["skew"][f"PERR{w}"] = {"bits": rows, "earliest_ps": min(ds) if ds else None,
                                   "latest_ps": max(ds) if ds else None,
                                   "skew_ps": round(max(ds) - min(ds), 1) if ds else None,
                                   "measured": len(ds)}
    return res


def logic(out):
    """The structural netlist on the library's Verilog models (lib/pilar.v, and
    cells/pilar__cmp4_1 while lib/ lacks it) against the behavioural model, on the sequence."""
    work = W / "logic"
    work.mkdir(parents=True, exist_ok=True)
    seq = sequence()
    (work / "struct.v").write_text(N.verilog(module=f"{N.TOP}_struct"))
    L = ["`timescale 1ns / 1ps", "module tb;", *(f"  reg {p} = 0;" for p in N.INPUTS),
         *(f"  wire {o}, s_{o};" for o in N.OUTPUTS),
         f"  {N.TOP} ref({', '.join(f'.{p}({p})' for p in N.INPUTS + N.OUTPUTS)});",
         f"  {N.TOP}_struct dut({', '.join(f'.{p}({p})' for p in N.INPUTS)}, "
         + ", ".join(f".{o}(s_{o})" for o in N.OUTPUTS) + ");",
         "  integer bad = 0;", "  initial begin"]
    for k, st in enumerate(seq):
        L += [f"    {p} = {v};" for p, v in inputs_at(st).items()]
        L += [f"    #{WE_AT * 1e9:g} WE = 1;", f"    #{WE_LEN * 1e9:g} WE = 0;",
              f"    #{(PERIOD - WE_AT - WE_LEN) * 1e9 - 0.1:g};",
              "    if ({" + ", ".join(N.OUTPUTS) + "} !== {" + ", ".join(f"s_{o}" for o in N.OUTPUTS)
              + f"}}) begin bad = bad + 1; $display(\"MISMATCH {k}\"); end", "    #0.1;"]
    L += ['    $display("DONE %0d", bad);', "  end", "endmodule"]
    (work / "tb.v").write_text("\n".join(L) + "\n")
    libs = [ROOT / "lib" / "pilar.v"]
    if "module pilar__cmp4_1" not in libs[0].read_text():
        libs.append(ROOT / "cells" / "pilar__cmp4_1" / "pilar__cmp4_1.v")
    run(["iverilog", "-o", "tb.vvp", "tb.v", "struct.v", str(MODEL), *map(str, libs)], work, "iverilog.log")
    run(["vvp", "tb.vvp"], work, "vvp.log")
    text = (work / "vvp.log").read_text()
    done = re.search(r"DONE (\d+)", text)
    write_json(out, {"steps": len(seq), "mismatched_steps": int(done.group(1)) if done else None,
                     "match": bool(done) and done.group(1) == "0",
                     "libraries": [str(p.relative_to(ROOT)) for p in libs]})


def main(corner, out, quick=False, rerun=True):
    t0 = time.time()
    work = W / (f"quick_{corner}" if quick else corner)
    work.mkdir(parents=True, exist_ok=True)
    seq = sequence(skew=not quick)
    want = expected(seq, work)
    text, vecs, vdd = deck(seq, corner, "wave.txt")
    tools.spiceinit(work)
    (work / "macro.cir").write_text(text)
    t1 = time.time()
    if rerun or not (work / "wave.txt").exists():
        run(["ngspice", "-b", "macro.cir"], work, "ngspice.log", env=tools.NGSPICE_ENV)
        t_sim = time.time() - t1
    else:                               # `analyse`: the waveforms of the last run, measured again
        prev = json.loads(Path(out).read_text()) if Path(out).exists() else {}
        t_sim = prev.get("ngspice_seconds", -1.0)
    raw = np.loadtxt(work / "wave.txt", skiprows=1)
    names = (work / "wave.txt").read_text().split("\n", 1)[0].split()
    wave = {"time": raw[:, 0]}
    for i, n in enumerate(names[1:], 1):
        wave[re.sub(r"^v\(n_(.*)\)$", r"\1", n).upper()] = raw[:, i]
    missing = [v for v in N.OUTPUTS if v not in wave]
    if missing:
        raise RuntimeError(f"ngspice wrote no data for {missing[:5]}")
    res = analyse(seq, want, wave, vdd)
    # injection check: PERR per word after the injected write
    k = [s[0] for s in seq].index("inject on w2")
    res["injection"] = {"step": k, "perr_model": [want[k][f"PERR{w}"] for w in range(N.WORDS)],
                        "perr_sim": [round(float(np.interp((k + 1) * PERIOD - 0.1e-9, wave["time"],
                                                           wave[f"PERR{w}"])) / vdd, 3)
                                     for w in range(N.WORDS)]}
    res["compare_cases"] = [{"step": i, "name": s[0], "EQ": want[i]["EQ"], "GT": want[i]["GT"]}
                            for i, s in enumerate(seq) if s[1] in (0, 1) and s[4] is None]
    res.update(quick=quick, corner=corner, vdd=vdd, match=not res["mismatches"], ngspice_seconds=round(t_sim, 1),
               seconds=round(time.time() - t0, 1), wiring="ideal (cells extracted with parasitics)")
    write_json(out, res)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    if sys.argv[1] == "logic":
        logic(sys.argv[2])
    elif sys.argv[1] == "analyse":       # python -m pilar.macro.sim analyse [quick_]CORNER OUT.json
        c = sys.argv[2]
        main(c[len("quick_"):] if c.startswith("quick_") else c, sys.argv[3],
             quick=c.startswith("quick_"), rerun=False)
    elif sys.argv[1].startswith("quick_"):
        main(sys.argv[1][len("quick_"):], sys.argv[2], quick=True)
    else:
        main(*sys.argv[1:])
