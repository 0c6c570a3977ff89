"""Extracted simulation: Magic extraction with parasitic capacitance, ngspice with the kit's
models at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

logic cells: every input combination is driven; the expected outputs come from the cell's
  Verilog model run in iverilog on the same vectors. An output counts as 1 above 90% and as 0
  below 10% of VDD, sampled at the end of each vector; anything between fails.
state cells: every input combination after the set vector and after the reset vector. Between
  two vectors the pins change in three steps: clocks that turn the cell off, then data, then
  clocks that turn it on (as a latch is used), and the outputs are compared after every step.
tie: each output within TIE_TOL of its rail, TIE_SETTLE after VDD ramps up, under TIE_LOAD.
tap, fill, decap: no DC path: |I(VPWR)| below LEAK_BOUND; the decap's capacitance (VPWR to
  VGND, 1 MHz) is measured and reported.
retention (state cells that claim to hold): for every input vector in which the model holds
  its output, and each stored value, one copy of the cell written to that value (within 10% of
  its rail at the end of the set or reset step), moved to the hold vector and held for
  RETENTION_S at RETENTION_CORNER; it holds if the output never crosses VDD/2 after the write
  and ends within 10% of its rail. A cell without a keeper lets a stored value drift away.

  python -m pilar.signoff.sim CELL PEX.spice OUT.json   (PEX.spice from pilar.signoff.extract)
  python -m pilar.signoff.sim retention CELL PEX.spice OUT.json
"""
import itertools
import re
import sys
import time
from pathlib import Path

from pilar import cells as C
from pilar.signoff.extract import subckt
from pilar.signoff import tools
from pilar.signoff.tools import BUILD, pdk, run, write_json, models

CORNERS = {k: tools.CORNERS[k] for k in ("tt", "ss")}   # corner: (model lib, VDD, temp)
PERIOD = 1.5e-9         # one input vector (or step)
EDGE = 50e-12           # input slew (0-100%)
LOAD = 5e-15            # on every logic output
HIGH, LOW = 0.9, 0.1    # fractions of VDD that read as 1 / 0
TIE_TOL = 0.05
TIE_LOAD = "10 fF and 1 MOhm to the opposite rail"
TIE_SETTLE = 20e-9
LEAK_BOUND = 1e-9       # A, tap/fill/decap at both corners
BODY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
RETENTION_S = 1e-3      # hold time (issue 18: 1 ms at ss, 100 C)
RETENTION_CORNER = "ss"
RETENTION_TMAX = 1e-6   # largest time step of the hold


def vectors(cell):
    """The input steps of the test: a list of {pin: 0/1}."""
    combos = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    if cell.kind != "state":
        return combos
    set_, reset = cell.set_reset
    seq = [v for c in combos for v in (set_, c, reset, c)]
    steps = [seq[0]]
    for v in seq[1:]:
        u = steps[-1]
        off = {p: v[p] for p, val in cell.clocks.items() if v[p] == val and u[p] != val}
        first = {**u, **off}
        data = {**first, **{p: v[p] for p in cell.inputs if p not in cell.clocks}}
        steps += [s for s in (first, data, dict(v)) if s != steps[-1]]
    return steps


def expected(cell, vecs, workdir, model):
    """Outputs of the Verilog model on `vecs`, from iverilog."""
    tb = Path(workdir) / "tb.v"
    lines = [f"module tb;", *(f"  reg {i};" for i in cell.inputs),
             *(f"  wire {o};" for o in cell.outputs),
             f"  {cell.name} dut({', '.join(f'.{p}({p})' for p in cell.inputs + cell.outputs)});",
             "  initial begin"]
    for v in vecs:
        lines += [f"    {i} = 1'b{v[i]};" for i in cell.inputs]
        lines += ["    #1;", '    $display("V ' + " ".join("%b" for _ in cell.outputs) + '"'
                  + "".join(f", {o}" for o in cell.outputs) + ");"]
    lines += ["  end", "endmodule"]
    tb.write_text("\n".join(lines) + "\n")
    run(["iverilog", "-o", "tb.vvp", "tb.v", str(Path(model).resolve())], workdir, "iverilog.log")
    run(["vvp", "tb.vvp"], workdir, "vvp.log")
    rows = [l.split()[1:] for l in (Path(workdir) / "vvp.log").read_text().splitlines()
            if l.startswith("V ")]
    if len(rows) != len(vecs):
        raise RuntimeError(f"{cell.name}: iverilog gave {len(rows)} rows for {len(vecs)} vectors")
    return [dict(zip(cell.outputs, r)) for r in rows]


def instance(cell, netlist, nets):
    """The extracted subcircuit instanced by port name (Magic orders ports by layout)."""
    ports, _ = subckt(netlist, cell.name)
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise RuntimeError(f"{cell.name}: extracted port(s) {unknown} are not cell pins")
    return f"Xdut {' '.join(nets[p] for p in ports)} {cell.name}"


def ngspice(deck, workdir, name):
    """Run a deck; return its `name = value` measurements and echoed `key value` pairs."""
    workdir = Path(workdir)
    tools.spiceinit(workdir)
    (workdir / f"{name}.cir").write_text(deck)
    run(["ngspice", "-b", f"{name}.cir"], workdir, f"{name}.log", env=tools.NGSPICE_ENV)
    text = (workdir / f"{name}.log").read_text(errors="replace")
    vals = {}
    for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        vals[k.lower()] = float(v)
    for k, v in re.findall(r"^RESULT (\w+) ([-+0-9.eE]+)", text, re.M):
        vals[k.lower()] = float(v)
    return vals


def header(cell, netlist, corner):
    lib, vdd, temp = CORNERS[corner]
    return [f"* {cell.name} at {corner}", models(lib),
            f".include {Path(netlist).resolve()}", f".temp {temp}", f".param vdd={vdd}"], vdd


def sim_logic(cell, netlist, corner, workdir, vecs, want):
    lines, vdd = header(cell, netlist, corner)
    nets = {**BODY, **{p: p.lower() for p in cell.inputs + cell.outputs}}
    lines += ["Vdd vdd 0 {vdd}", instance(cell, netlist, nets)]
    for o in cell.outputs:
        lines.append(f"Cl_{o} {o.lower()} 0 {LOAD}")
    for i in cell.inputs:
        pts, level = [], vecs[0][i]
        pts.append(f"0 {level * vdd}")
        for k, v in enumerate(vecs[1:], 1):
            t = k * PERIOD
            pts += [f"{t:.4e} {level * vdd}", f"{t + EDGE:.4e} {v[i] * vdd}"]
            level = v[i]
        lines.append(f"V_{i} {i.lower()} 0 PWL({' '.join(pts)})")
    for k in range(len(vecs)):
        for o in cell.outputs:
            lines.append(f".meas tran {o.lower()}_{k} FIND v({o.lower()}) AT={(k + 1) * PERIOD - 0.1e-9:.4e}")
    lines += [f".tran 5p {len(vecs) * PERIOD:.4e}", ".end"]
    vals = ngspice("\n".join(lines) + "\n", workdir, corner)
    mismatches = []
    for k, (v, w) in enumerate(zip(vecs, want)):
        for o in cell.outputs:
            volts = vals.get(f"{o.lower()}_{k}")
            got = None if volts is None else "1" if volts > HIGH * vdd else "0" if volts < LOW * vdd else "x"
            if got != w[o]:
                mismatches.append({"inputs": v, "output": o, "want": w[o], "volts": volts})
    return {"pass": not mismatches, "vectors": len(vecs), "mismatches": mismatches}


def sim_tie(cell, netlist, corner, workdir):
    lines, vdd = header(cell, netlist, corner)
    nets = {**BODY, "HI": "hi", "LO": "lo"}
    lines += ["Vdd vdd 0 PWL(0 0 1n {vdd})", instance(cell, netlist, nets),
              "Chi hi 0 10f", "Rhi hi 0 1meg", "Clo lo 0 10f", "Rlo lo vdd 1meg",
              f".meas tran hi FIND v(hi) AT={TIE_SETTLE:.3e}",
              f".meas tran lo FIND v(lo) AT={TIE_SETTLE:.3e}",
              f".tran 10p {TIE_SETTLE:.3e}", ".end"]
    vals = ngspice("\n".join(lines) + "\n", workdir, corner)
    hi, lo = vals.get("hi"), vals.get("lo")
    ok = hi is not None and lo is not None and hi >= (1 - TIE_TOL) * vdd and lo <= TIE_TOL * vdd
    return {"pass": ok, "HI": hi, "LO": lo, "vdd": vdd, "load": TIE_LOAD}


def sim_passive(cell, netlist, corner, workdir):
    lines, vdd = header(cell, netlist, corner)
    lines += ["Vdd vdd 0 DC {vdd} AC 1", instance(cell, netlist, BODY),
              ".control", "op", 'echo "RESULT leak $&i(vdd)"',
              "ac lin 1 1meg 1meg", "let cap = abs(imag(i(vdd)))/(2*pi*1e6)",
              'echo "RESULT cap $&cap"', ".endc", ".end"]
    vals = ngspice("\n".join(lines) + "\n", workdir, corner)
    leak, cap = vals.get("leak"), vals.get("cap")
    ok = leak is not None and abs(leak) < LEAK_BOUND
    return {"pass": ok, "leakage_A": None if leak is None else abs(leak), "bound_A": LEAK_BOUND,
            "cap_F": cap}


def check(cell, netlist, workdir, model=None):
    """Simulate; logic outputs are compared with `model` (the cell's own Verilog by default)."""
    t0 = time.time()
    Path(workdir).mkdir(parents=True, exist_ok=True)
    res = {}
    if cell.kind in ("logic", "state"):
        vecs = vectors(cell)
        want = expected(cell, vecs, workdir, model or cell.model)
    for corner in CORNERS:
        if cell.kind in ("logic", "state"):
            res[corner] = sim_logic(cell, netlist, corner, workdir, vecs, want)
        elif cell.kind == "tie":
            res[corner] = sim_tie(cell, netlist, corner, workdir)
        else:
            res[corner] = sim_passive(cell, netlist, corner, workdir)
    return {"kind": cell.kind, **res, "pass": all(r["pass"] for r in res.values()),
            "seconds": round(time.time() - t0, 1)}


def hold_vectors(cell, workdir):
    """Input vectors in which the model keeps whichever value the output had."""
    from pilar.views.char import behaviour
    table = behaviour(cell, workdir)
    combos = sorted({v for v, _ in table})
    return [v for v in combos if table[(v, (0,))] == (0,) and table[(v, (1,))] == (1,)]


def retention(cell, netlist, workdir):
    """One deck: per (stored value, hold vector) a copy written by the set or reset vector,
    then moved to the hold vector (clocks off first, data, clocks) and held RETENTION_S."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    holds = hold_vectors(cell, workdir / "model")
    lines, vdd = header(cell, netlist, RETENTION_CORNER)
    lines.append("Vdd vdd 0 {vdd}")
    out = cell.outputs[0]
    cases = []
    for value in (1, 0):
        start = cell.set_reset[0] if value == 1 else cell.set_reset[1]
        for h in holds:
            k = len(cases)
            target = dict(zip(cell.inputs, h))
            off = {p: target[p] for p, val in cell.clocks.items() if target[p] == val}
            data = {**start, **off, **{p: target[p] for p in cell.inputs if p not in cell.clocks}}
            steps = [start, {**start, **off}, data, target]
            nets = {**BODY, **{p: f"{p.lower()}_{k}" for p in cell.inputs + cell.outputs}}
            lines.append(instance(cell, netlist, nets).replace("Xdut", f"Xdut{k}"))
            lines.append(f"Cl_{k} {nets[out]} 0 0.5f")
            for p in cell.inputs:
                pts = [f"0 {steps[0][p] * vdd}"]
                for n, st in enumerate(steps[1:], 1):
                    t = n * PERIOD
                    pts += [f"{t:.4e} {steps[n - 1][p] * vdd}", f"{t + EDGE:.4e} {st[p] * vdd}"]
                lines.append(f"V_{p}_{k} {nets[p]} 0 PWL({' '.join(pts)})")
            # written by the end of the first step; from then on it must not cross VDD/2
            cross = "FALL" if value else "RISE"
            lines += [f".meas tran lost_{k} WHEN v({nets[out]})={{vdd/2}} {cross}=1 FROM={PERIOD:.4e}",
                      f".meas tran set_{k} FIND v({nets[out]}) AT={PERIOD - 0.1e-9:.4e}",
                      f".meas tran end_{k} FIND v({nets[out]}) AT={RETENTION_S + 4 * PERIOD:.4e}"]
            cases.append({"value": value, "hold": target})
    lines += [f".tran 10p {RETENTION_S + 4 * PERIOD:.4e} 0 {RETENTION_TMAX:.1e}", ".end"]
    vals = ngspice("\n".join(lines) + "\n", workdir, "retention")
    for k, c in enumerate(cases):
        want = c["value"] * vdd
        c.update({"written_V": vals.get(f"set_{k}"), "end_V": vals.get(f"end_{k}"),
                  "lost_after_s": vals.get(f"lost_{k}")})
        # from the moment the hold vector is applied (the fourth step)
        c["lost_after_s"] = c["lost_after_s"] and round(c["lost_after_s"] - 3 * PERIOD, 9)
        c["held"] = (c["written_V"] is not None and abs(c["written_V"] - want) < LOW * vdd
                     and c["end_V"] is not None and abs(c["end_V"] - want) < LOW * vdd
                     and c["lost_after_s"] is None)
    lost = [c["lost_after_s"] for c in cases if c["lost_after_s"] is not None]
    return {"cell": cell.name, "corner": RETENTION_CORNER, "temp_C": CORNERS[RETENTION_CORNER][2],
            "hold_s": RETENTION_S, "cases": cases, "first_loss_s": min(lost) if lost else None,
            "pass": bool(cases) and all(c["held"] for c in cases),
            "seconds": round(time.time() - t0, 1)}


def main(cell, netlist, out):
    c = C.get(cell)
    if not Path(netlist).exists():
        sys.exit(f"no extracted netlist {netlist}: run make pex first")
    write_json(out, {"cell": cell, **check(c, netlist, BUILD / "sim" / cell)})


if __name__ == "__main__":
    if sys.argv[1:2] == ["retention"] and len(sys.argv) == 5:
        write_json(sys.argv[4], retention(C.get(sys.argv[2]), sys.argv[3],
                                          tools.run_folder("retention", sys.argv[2])))
    elif len(sys.argv) == 4:
        main(*sys.argv[1:])
    else:
        sys.exit(__doc__)
