"""The mutation run (results of `make mutants`, build/mutants/mutants.json): every damage, at
the place its seed drew, was caught by every check meant for it. A missing result is a failure.
The fixed damaged inputs of tests/cases/ stay in test_checks_fail.py; this run moves every time."""
import json

import pytest

from pilar.signoff import mutants as M
from pilar.signoff.tools import BUILD

RESULT = BUILD / "mutants" / "mutants.json"


@pytest.fixture(scope="module")
def run():
    assert RESULT.exists(), f"no {RESULT}: did `make mutants` run?"
    return json.loads(RESULT.read_text())


def test_every_kind_ran(run, capsys):
    with capsys.disabled():         # the table, in the test run's output whatever the verdict
        print(f"\nmutants: seed {run['seed']} (MUTANT_SEED={run['seed']} repeats it)\n{M.table(run['rows'])}")
    assert not run["missing"], f"no result for {run['missing']}"
    assert [r["kind"] for r in run["rows"]] == list(M.KINDS)
    assert len({r["seed"] for r in run["rows"]}) == 1


@pytest.mark.parametrize("kind", M.KINDS)
def test_damage_caught(run, kind):
    row = next(r for r in run["rows"] if r["kind"] == kind)
    assert row["cell"] != "-", f"seed {row['seed']}: no damage made: {row['where']}\n{row.get('trace', '')}"
    assert row["meant"] == list(M.MEANT[kind])
    missed = {n: row["checks"].get(n) for n in M.MEANT[kind] if not row["checks"].get(n, {}).get("caught")}
    assert not missed, f"seed {row['seed']}: {kind} on {row['cell']} at {row['where']} missed by {missed}"
    assert row["caught"]
