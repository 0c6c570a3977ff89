"""SEU proof of the hardened latches (results of `make seu`): single-node critical charges,
every pair struck at 3x the largest one holds at tt, ss and ff, and damaged copies (one ISC's
split input cut) are flagged. A missing result is a failure."""
import json

import pytest

from pilar.cells import CELLS
from pilar.signoff.seu import CORNERS, NODES, PAIR_FACTOR
from pilar.signoff.tools import BUILD, ROOT

HARDENED = [c.name for c in CELLS if c.seu]
CASES = sorted((ROOT / "tests" / "cases").glob("seu_*.json"))


def load(path):
    assert path.exists(), f"no SEU result {path}: did `make seu` run?"
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", HARDENED)
def test_pairs_hold(cell, corner):
    r = load(BUILD / "signoff" / cell / f"seu_{corner}.json")
    qcrit = r["qcrit_C"]
    assert sorted(qcrit) == sorted(f"{n}@{v}" for n in NODES for v in (0, 1))
    assert r["q_inj_C"] >= PAIR_FACTOR * max(qcrit.values())
    assert len(r["pairs"]) == 2 * 21
    failed = [(p["value"], p["pair"]) for p in r["pairs"] if not p["pass"]]
    assert not failed, f"Q lost or not rewritten after {failed}"


@pytest.mark.parametrize("case", CASES, ids=lambda p: p.stem)
def test_cut_isc_input_is_flagged(case):
    r = load(BUILD / "signoff" / "damaged" / case.name)
    assert r["flagged"], f"{case.stem}: the suite did not notice the cut ({r})"
    assert r["caught_by"] in ("Q", "node state")
