"""pilar__dnul_1 beside sky130_fd_sc_hd__dlxtp_1 (reports/dnul.md): both Magic-extracted with
parasitic capacitance (the kit cell from $PDK_ROOT's GDS, at run time) and simulated side by
side in the same ngspice decks per corner (delays and setup to SETUP_AT, energy to ENERGY_END,
leakage at DC), each measurement on its own copy of each latch, 5 fF on Q, inputs with 50 ps
edges.

  D to Q       GATE = 1, D rises / falls: 50% to 50%
  GATE to Q    D changed while closed, GATE rises: 50% to 50% (Q rising and falling)
  setup        the least D-before-GATE-falls (D rising and falling, SETUP_STEP apart) for which
               Q holds the new value afterwards; the larger of the two
  energy       supply energy of one write (four writes of alternating data, averaged)
  leakage      DC supply current, transparent (GATE = 1), mean of D = 0 and D = 1

  python -m pilar.signoff.compare PEX.spice OUT.json
                            (PEX.spice: pilar__dnul_1 as the pex stage extracted it)
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from pilar.signoff.extract import extract, subckt
from pilar.signoff.sim import ngspice
from pilar.signoff import tools
from pilar.signoff.tools import BUILD, models, pdk, run_folder, write_json

OURS, KIT = "pilar__dnul_1", "sky130_fd_sc_hd__dlxtp_1"
CORNERS = {k: tools.CORNERS[k] for k in ("tt", "ss")}
EDGE, LOAD = 50e-12, 5e-15
SETUP_STEP, SETUP_N = 25e-12, 24
# Two transients per corner: the delay and setup copies are over by SETUP_AT (Q of every setup
# copy sampled there), only the energy copies need the four writes to ENERGY_END. In one deck
# every copy ran to ENERGY_END: 96 setup copies simulated for 4 ns that measured nothing.
SETUP_AT, ENERGY_END = 5e-9, 9e-9
PAPER = {"delay_ps": 2.30, "power_uW": 0.28, "area_um2": 74.20e-3, "setup_ps": 22.03,
         "qcrit_fC": 4.05, "note": "22 nm, 0.8 V (Table 1 of the reference)"}


def kit_netlist(workdir, cell=KIT):
    """Extract a kit cell (the latch by default) from the kit's GDS (read at run time, written
    under build/)."""
    src = pdk() / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    ly = kdb.Layout()
    ly.read(str(src))
    Path(workdir).mkdir(parents=True, exist_ok=True)
    out = Path(workdir) / "kit.gds"
    opts = kdb.SaveLayoutOptions()
    if not ly.has_cell(cell):
        raise SystemExit(f"the kit GDS {src} has no cell {cell}")
    opts.select_cell(ly.cell(cell).cell_index())
    ly.write(str(out), opts)
    return extract(out, cell, workdir, "pex")


def pwl(pts, vdd):
    return "PWL(" + " ".join(f"{t:.4e} {v * vdd:.3f}" for t, v in pts) + ")"


def step(t0, level0, changes):
    """PWL points: start at level0, then (time, new level) with EDGE ramps."""
    pts, level = [(0.0, level0)], level0
    for t, v in changes:
        pts += [(t, level), (t + EDGE, v)]
        level = v
    return pts


class Deck:
    def __init__(self, corner, netlists):
        lib, self.vdd, temp = CORNERS[corner]
        self.lines = [f"* {OURS} vs {KIT} at {corner}",
                      models(lib), tools.KLU,
                      *(f".include {n}" for n in netlists.values()), f".temp {temp}",
                      f"Vdd vdd 0 {self.vdd}"]
        self.ports = {c: subckt(n, c)[0] for c, n in netlists.items()}
        self.meas, self.k = [], 0

    def latch(self, cell, d, gate, own_supply=False):
        """A copy of `cell` with D and GATE waveforms; returns (q node, supply source name)."""
        k = self.k
        self.k += 1
        sup = f"vdd{k}" if own_supply else "vdd"
        if own_supply:
            self.lines.append(f"Vdd{k} vdd{k} 0 {self.vdd}")
        self.lines += [f"Vd{k} d{k} 0 {pwl(d, self.vdd)}", f"Vg{k} g{k} 0 {pwl(gate, self.vdd)}",
                       f"Cq{k} q{k} 0 {LOAD}"]
        nets = {"D": f"d{k}", "GATE": f"g{k}", "Q": f"q{k}", "VPWR": sup, "VPB": sup,
                "VGND": "0", "VNB": "0"}
        self.lines.append(f"X{k} {' '.join(nets[p] for p in self.ports[cell])} {cell}")
        return f"q{k}", f"d{k}", f"g{k}", (f"Vdd{k}" if own_supply else None)


def measure(corner, netlists, workdir):
    d = Deck(corner, netlists)          # delays and setup, to SETUP_AT
    e = Deck(corner, netlists)          # energy, to ENERGY_END
    half = d.vdd / 2
    out = {}
    for cell in (OURS, KIT):
        tag = "o" if cell == OURS else "k"
        # D to Q: transparent, D rises at 1 ns, falls at 3 ns
        q, dn, gn, _ = d.latch(cell, step(0, 0, [(1e-9, 1), (3e-9, 0)]), step(0, 1, []))
        d.meas += [f".meas tran {tag}_dq_r TRIG v({dn}) VAL={half} RISE=1 TARG v({q}) VAL={half} RISE=1",
                   f".meas tran {tag}_dq_f TRIG v({dn}) VAL={half} FALL=1 TARG v({q}) VAL={half} FALL=1"]
        # GATE to Q: closed at 0.5 ns holding !v, D = v at 1 ns, GATE opens at 2 ns
        for v, edge in ((1, "RISE"), (0, "FALL")):
            q, dn, gn, _ = d.latch(cell, step(0, 1 - v, [(1e-9, v)]),
                                   step(0, 1, [(0.5e-9, 0), (2e-9, 1)]))
            d.meas.append(f".meas tran {tag}_gq_{edge.lower()} TRIG v({gn}) VAL={half} RISE=1 "
                          f"TARG v({q}) VAL={half} {edge}=1")
        # setup: hold !v, open at 1 ns, D = v at (3 ns - s), close at 3 ns; Q at 5 ns must be v
        for v in (1, 0):
            for i in range(SETUP_N):
                s = i * SETUP_STEP
                q, dn, gn, _ = d.latch(cell, step(0, 1 - v, [(3e-9 - s - EDGE, v)]),
                                       step(0, 1, [(0.5e-9, 0), (1e-9, 1), (3e-9 - EDGE / 2, 0)]))
                d.meas.append(f".meas tran {tag}_su{v}_{i} FIND v({q}) AT={SETUP_AT:.0e}")
        # energy: four writes of alternating data, each a 1 ns GATE pulse, own supply
        gate = step(0, 0, [(t, x) for c in range(4) for t, x in ((1e-9 + 2e-9 * c, 1), (2e-9 + 2e-9 * c, 0))])
        data = step(0, 0, [(0.5e-9 + 2e-9 * c, (c + 1) % 2) for c in range(4)])
        q, dn, gn, sup = e.latch(cell, data, gate, own_supply=True)
        e.meas.append(f".meas tran {tag}_energy INTEG par('-i({sup})*{e.vdd}') FROM=0.4e-9 TO=8.4e-9")
    d.lines += d.meas + [f".tran 10p {SETUP_AT:.0e}", ".end"]
    e.lines += e.meas + [f".tran 10p {ENERGY_END:.0e}", ".end"]
    vals = ngspice("\n".join(d.lines) + "\n", workdir, f"compare_{corner}")
    vals.update(ngspice("\n".join(e.lines) + "\n", workdir, f"compare_energy_{corner}"))
    # leakage: DC operating points, transparent (GATE = 1) with D = 0 and D = 1, where the state
    # is forced and the point unique (a transient's supply current still creeps after 1 us)
    dc = Deck(corner, netlists)
    for cell in (OURS, KIT):
        tag = "o" if cell == OURS else "k"
        for v in (0, 1):
            q, _, _, sup = dc.latch(cell, [(0.0, v)], [(0.0, 1)], own_supply=True)
            dc.meas += [f'echo "RESULT {tag}_leak{v} $&i({sup})"', f'echo "RESULT {tag}_q{v} $&v({q})"']
    dc.lines += [".control", "op", *dc.meas, ".endc", ".end"]
    vals.update(ngspice("\n".join(dc.lines) + "\n", workdir, f"compare_leak_{corner}"))
    for tag in ("o", "k"):
        for v in (0, 1):
            if (vals[f"{tag}_q{v}"] > half) != bool(v):
                raise RuntimeError(f"{corner}: DC point with D = {v} leaves Q at {vals[tag + '_q' + str(v)]:.3f} V")
    for cell in (OURS, KIT):
        tag = "o" if cell == OURS else "k"
        setups = []
        for v in (1, 0):
            ok = [i for i in range(SETUP_N)
                  if (vals[f"{tag}_su{v}_{i}"] > half) == bool(v)]
            # the least setup from which every larger one also captures
            first = next((i for i in range(SETUP_N) if all(j in ok for j in range(i, SETUP_N))), None)
            setups.append(None if first is None else first * SETUP_STEP)
        out[cell] = {
            "d_to_q_rise_ps": vals[f"{tag}_dq_r"] * 1e12, "d_to_q_fall_ps": vals[f"{tag}_dq_f"] * 1e12,
            "gate_to_q_rise_ps": vals[f"{tag}_gq_rise"] * 1e12,
            "gate_to_q_fall_ps": vals[f"{tag}_gq_fall"] * 1e12,
            "setup_ps": None if None in setups else max(setups) * 1e12,
            "energy_per_write_fJ": vals[f"{tag}_energy"] / 4 * 1e15,
            "leakage_pA": -(vals[f"{tag}_leak0"] + vals[f"{tag}_leak1"]) / 2 * 1e12,
        }
    return out


def area(cell_name):
    from pilar.cells import BY_NAME
    if cell_name in BY_NAME:
        return BY_NAME[cell_name].area
    import re
    lef = (pdk() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    m = re.search(rf"MACRO {cell_name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    return float(m.group(1)) * float(m.group(2))


def main(ours, out):
    t0 = time.time()
    if not Path(ours).exists():
        sys.exit(f"no extracted netlist {ours}: run make pex first")
    work = BUILD / "compare"
    work.mkdir(parents=True, exist_ok=True)
    netlists = {OURS: Path(ours).resolve(), KIT: kit_netlist(work / "kit")}
    res = {"area_um2": {OURS: area(OURS), KIT: area(KIT)}, "paper_dnul": PAPER}
    # one ngspice process per corner, side by side (each is a few minutes of one core)
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {corner: pool.submit(measure, corner, netlists, run_folder("compare", corner))
                for corner in CORNERS}
    res.update({corner: r.result() for corner, r in runs.items()})
    res["seconds"] = round(time.time() - t0, 1)
    write_json(out, res)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
