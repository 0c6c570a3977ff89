"""The logic bench (make logic, reports/logic.md): every arc of every bench cell rises and falls
alike at tt, each cell is no larger than the kit cell it is compared with, and every quantity
was measured for both. A missing result is a failure, never a skip."""
import json

import pytest

from pilar.cells import CELLS
from pilar.signoff import logic, unmet
from pilar.signoff.extract import extract
from pilar.signoff.logic import CORNERS, RATIO_BAND, off_band
from pilar.signoff.tools import BUILD, ROOT

BENCH = [c for c in CELLS if c.load]


def result(cell):
    path = BUILD / "signoff" / cell.name / "logic.json"
    assert path.exists(), f"no logic bench result for {cell.name}: did `make logic` run?"
    return json.loads(path.read_text())


@pytest.mark.parametrize("cell", BENCH, ids=lambda c: c.name)
def test_rise_fall_balanced(cell):
    arcs = result(cell)["tt"][cell.name]["arcs"]
    assert len(arcs) == len(cell.inputs) * 2 ** (len(cell.inputs) - 1)    # every XOR side vector
    off = off_band(arcs)
    assert not off, f"ratios outside {RATIO_BAND}: {off}"


@pytest.mark.parametrize("cell", BENCH, ids=lambda c: c.name)
def test_no_larger_than_kit(cell):
    """Issue 4's target; a cell above its kit neighbour is a row of unmet.toml (<cell>-area)."""
    r = result(cell)
    ours = r["area_um2"][cell.name]
    assert ours == cell.area
    kit = min(r["area_um2"][k] for k in cell.kit)
    unmet.judge(f"{cell.name.split('__')[1]}-area", met=ours <= kit + 1e-6,
                measured=f"{ours} um2 against {kit}", value=ours, tol=0.005)


def test_function_matches_model(tmp_path):
    """The function string of every logic cell (pilar/cells.py, read by logic.evaluate) gives the
    Verilog model's output on every input vector. Where it does not, the row
    function-strings counts the disagreeing (cell, output, vector)s."""
    from pilar.views.char import behaviour
    bad = {}
    for c in CELLS:
        if c.kind != "logic":
            continue
        table = behaviour(c, tmp_path / c.name)
        for (v, _), out in table.items():
            values = dict(zip(c.inputs, v))
            for o, want in zip(c.outputs, out):
                if logic.evaluate(c.function[o], values) != want:
                    bad[f"{c.name} {o}"] = bad.get(f"{c.name} {o}", 0) + 1
    unmet.judge("function-strings", met=not bad, measured=str(bad), count=sum(bad.values()))


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", BENCH, ids=lambda c: c.name)
def test_every_quantity_measured(cell, corner):
    r = result(cell)[corner]
    for name in (cell.name, *cell.kit):
        m = r[name]
        assert m["arcs"], f"{name} {corner}: no arcs"
        for a in m["arcs"]:
            missing = [k for k, v in a.items() if v is None]
            assert not missing, f"{name} {corner} {a['arc']}: not measured: {missing}"
        for k in ("worst_delay_ps", "energy_fJ", "leakage_pA"):
            assert m[k] is not None and m[k] > 0, f"{name} {corner}: {k} = {m[k]}"


def test_bench_rejects_weak_pmos(lib):
    """A damaged copy (tests/cases/logic_*.json: every pmos of the extracted cell narrowed)
    rises slowly, and the bench says so."""
    case = json.loads((ROOT / "tests" / "cases" / "logic_xor2_1_weak_pmos.json").read_text())
    cell = next(c for c in CELLS if c.name == case["cell"])
    work = BUILD / "cases" / "logic"
    net = extract(lib, cell.name, work, "pex")
    bad = logic.set_widths(net, case["device"], case["width"], work / "damaged.spice")
    arcs = logic.measure(cell, "tt", {cell.name: bad}, work)[cell.name]["arcs"]
    assert off_band(arcs), arcs
    assert all(a["rise_tran_ps"] > 1.1 * a["fall_tran_ps"] for a in arcs), arcs
