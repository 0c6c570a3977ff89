"""SEU proof of the hardened latches (results of `make seu`): single-node critical charges,
every pair struck at 3x the largest one holds at tt, ss and ff, and damaged copies (one ISC's
split input cut) are flagged. A missing result is a failure."""
import json

import pytest

from pilar.cells import CELLS
from pilar.signoff import unmet
from pilar.signoff.seu import CORNERS, LONG_HOLD, NODES, PAIR_FACTOR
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


@pytest.mark.parametrize("cell", HARDENED)
def test_long_hold(cell):
    """1 ms of hold at ss after every pair, at the ss run's charge. The keeper variant must hold
    Q in every pair; the plain latch is only reported (it may lose Q: that is what the keeper
    is for), but every pair must be there and the next write must work for both."""
    r = load(BUILD / "signoff" / cell / "hold_ss.json")
    intact = load(BUILD / "signoff" / cell / "seu_ss.json")
    assert r["hold_s"] >= LONG_HOLD == 1e-3 and r["corner"] == "ss" and r["temp_C"] == 100
    assert r["q_inj_C"] == intact["q_inj_C"]
    assert len(r["pairs"]) == 2 * 21
    assert not r["not_rewritten"], f"next write failed after the long hold: {r['not_rewritten']}"
    if cell == "pilar__dnulk_1":
        assert not r["lost"], f"the keeper let Q go after {r['lost']}"


def test_long_hold_sees_a_loss():
    """The long-hold bench can fail: the plain latch, without a keeper, loses Q after some pairs."""
    r = load(BUILD / "signoff" / "pilar__dnul_1" / "hold_ss.json")
    assert r["lost"], "no pair lost Q in 1 ms without a keeper: the bench may not model leakage"


def test_tnul_triples():
    """Issue 21: pilar__tnul_1, every triple (165) and pair (55) of its 11 nodes at 3x the
    largest single-node charge, at tt, ss and ff: Q holds (seu_<corner>.json with triples)."""
    runs = [BUILD / "signoff" / "pilar__tnul_1" / f"seu_{k}.json" for k in sorted(CORNERS)]
    done = [json.loads(p.read_text()) for p in runs if p.exists()]
    met = len(done) == len(runs) and all(r.get("triples") and r.get("pass") for r in done)
    unmet.judge("tnul-triples", met=met, measured="not built" if not done else "built, failing")
