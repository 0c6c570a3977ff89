"""The logic bench (make logic, reports/logic.md): every arc of every bench cell rises and falls
alike at tt, each cell is no larger than the kit cell it is compared with, and every quantity
was measured for both. A missing result is a failure, never a skip."""
import json

import pytest

from pilar.cells import CELLS
from pilar.signoff import logic
from pilar.signoff.extract import extract
from pilar.signoff.logic import CORNERS, RATIO_BAND, off_band
from pilar.signoff.tools import BUILD, ROOT

BENCH = [c for c in CELLS if c.load]
# Issue 4 is open on these: each is larger than its kit neighbour (reports/logic.md). Strict
# xfail: the test still runs and still fails on them, and it turns red the day one of them
# meets the target, so this list cannot go stale.
OVER_KIT_AREA = {"pilar__xor2_1", "pilar__xnor2_1"}
AREA_CASES = [pytest.param(c, id=c.name, marks=pytest.mark.xfail(
    strict=True, reason="larger than its kit neighbour: issue 4 open")) if c.name in OVER_KIT_AREA
    else pytest.param(c, id=c.name) for c in BENCH]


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


@pytest.mark.parametrize("cell", AREA_CASES)
def test_no_larger_than_kit(cell):
    r = result(cell)
    for kit in cell.kit:
        assert r["area_um2"][cell.name] <= r["area_um2"][kit] + 1e-6, \
            f"{cell.name} {r['area_um2'][cell.name]} um2 > {kit} {r['area_um2'][kit]} um2"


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
