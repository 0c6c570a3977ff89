"""The logic bench (make logic, reports/logic.md): every arc of every bench cell rises and falls
alike at tt, each cell is no larger than the kit cell it is compared with, and every quantity
was measured for both. A missing result is a failure, never a skip."""
import json

import pytest

from pilar.cells import CELLS
from pilar.signoff.logic import CORNERS, RATIO_BAND
from pilar.signoff.tools import BUILD

BENCH = [c for c in CELLS if c.load]


def result(cell):
    path = BUILD / "signoff" / cell.name / "logic.json"
    assert path.exists(), f"no logic bench result for {cell.name}: did `make logic` run?"
    return json.loads(path.read_text())


@pytest.mark.parametrize("cell", BENCH, ids=lambda c: c.name)
def test_rise_fall_balanced(cell):
    arcs = result(cell)["tt"][cell.name]["arcs"]
    assert len(arcs) == len(cell.inputs) * 2 ** (len(cell.inputs) - 1)    # every XOR side vector
    lo, hi = RATIO_BAND
    off = [(a["arc"], k, a[k]) for a in arcs for k in ("delay_ratio", "tran_ratio")
           if a[k] is None or not lo <= a[k] <= hi]
    assert not off, f"ratios outside [{lo}, {hi}]: {off}"


@pytest.mark.parametrize("cell", BENCH, ids=lambda c: c.name)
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
