"""The mutation run (results of `make mutants`, build/mutants/mutants.json): every damage, at
the places the repository's seeds drew, was caught by every check meant for it. A missing
result is a failure. The fixed damaged inputs of tests/cases/ stay in test_checks_fail.py."""
import json

import pytest

from pilar.signoff import mutants as M
from pilar.signoff.tools import BUILD

RESULT = BUILD / "mutants" / "mutants.json"


@pytest.fixture(scope="module")
def run():
    assert RESULT.exists(), f"no {RESULT}: did `make mutants` run?"
    return json.loads(RESULT.read_text())


def test_every_kind_ran_at_every_seed(run, capsys):
    with capsys.disabled():         # the table, in the test run's output whatever the verdict
        print(f"\nmutants: seeds {run['seeds']}\n{M.table(run['rows'])}")
    assert not run["missing"], f"no result for {run['missing']}"
    assert run["seeds"] == sorted(M.SEEDS), "the run used other seeds than the repository's"
    assert [(r["kind"], r["seed"]) for r in run["rows"]] == [(k, s) for k in M.KINDS for s in sorted(M.SEEDS)]


@pytest.mark.parametrize("kind", M.KINDS)
def test_damage_caught(run, kind):
    rows = [r for r in run["rows"] if r["kind"] == kind]
    assert len(rows) == len(M.SEEDS)
    for row in rows:
        assert row["cell"] != "-", f"seed {row['seed']}: no damage made: {row['where']}\n{row.get('trace', '')}"
        assert row["meant"] == list(M.MEANT[kind])
        missed = {n: row["checks"].get(n) for n in M.MEANT[kind] if not row["checks"].get(n, {}).get("caught")}
        assert not missed, f"seed {row['seed']}: {kind} on {row['cell']} at {row['where']} missed by {missed}"
        assert row["caught"]
