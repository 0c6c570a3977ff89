"""The list of unmet figures (unmet.toml, pilar/signoff/unmet.py): well formed, every row judged
by the test it names, nothing skipped, and a release refused while a row is listed."""
import os
import re
import subprocess
import sys

import pytest

from pilar import cells as C
from pilar.signoff import unmet
from pilar.signoff.tools import BUILD, ROOT

CASES = ROOT / "tests" / "cases"
ROWS = unmet.rows()


def test_rows_name_their_check():
    """Each row names the test that judges it (file::function, which exists) and its issue."""
    for r in ROWS:
        f, _, name = r["check"].partition("::")
        path = ROOT / f
        assert path.is_file() and re.search(rf"^def {re.escape(name)}\(", path.read_text(), re.M), \
            f"row {r['id']}: no test {r['check']}"
        assert isinstance(r["issue"], int) and r["issue"] > 0, r["id"]


@pytest.mark.parametrize("row", [r for r in ROWS if "cell" in r], ids=lambda r: r["id"])
def test_unbuilt_cell(row):
    """A cell an issue asks for stays a row until pilar/cells.py declares it (then every check
    of every cell runs on it, and the row must go)."""
    unmet.judge(row["id"], met=row["cell"] in C.BY_NAME, measured="not built")


def test_no_skip_or_xfail_in_tests():
    """A shortfall is a row of unmet.toml, never a skip or an expected failure."""
    marks = re.compile(r"pytest\.(skip|xfail|importorskip)|mark\.(skip|skipif|xfail)\b")
    found = [f"{p.name}:{n}" for p in (ROOT / "tests").glob("*.py") if p.name != "test_unmet.py"
             for n, line in enumerate(p.read_text().splitlines(), 1) if marks.search(line)]
    assert not found, found


def test_skips_fail_the_run(tmp_path):
    """tests/conftest.py turns a skipped test into a failed run (a damaged test file)."""
    (tmp_path / "conftest.py").write_text((ROOT / "tests" / "conftest.py").read_text())
    (tmp_path / "test_case.py").write_text((CASES / "pytest_skip.py").read_text())
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       cwd=tmp_path, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert p.returncode != 0 and "not allowed" in p.stdout, p.stdout[-600:]


def run_unmet(*args, path=None):
    env = {**os.environ, **({"UNMET": str(path)} if path else {})}
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_make_unmet_prints_the_list():
    p = run_unmet("unmet")
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines()[0] == f"UNMET FIGURES ({len(ROWS)} rows)"
    for r in ROWS:
        assert r["id"] in p.stdout


def test_release_refused_with_a_row():
    """`make release` with a one-row list (tests/cases/unmet_one_row.toml) refuses, names the
    row, and neither tags nor writes build/release/."""
    case = CASES / "unmet_one_row.toml"
    before = sorted((BUILD / "release").iterdir()) if (BUILD / "release").exists() else []
    tags = subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout
    p = run_unmet("release", path=case)
    assert p.returncode != 0
    assert "release refused" in p.stderr and "case-row" in p.stderr, p.stderr
    after = sorted((BUILD / "release").iterdir()) if (BUILD / "release").exists() else []
    assert after == before
    assert subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout == tags


def test_release_refused_while_the_list_holds_rows():
    """The real list: refused, naming every row, for as long as it holds one."""
    if not ROWS:        # nothing to refuse: the list says so (a release is not cut by a test)
        assert run_unmet("unmet").stdout.strip() == "UNMET FIGURES (0 rows)"
        return
    p = run_unmet("release")
    assert p.returncode != 0
    assert all(r["id"] in p.stderr for r in ROWS), p.stderr


def test_malformed_list_is_named(tmp_path):
    bad = tmp_path / "unmet.toml"
    bad.write_text('[[row]]\nid = "x"\nitem = "y"\n')
    with pytest.raises(ValueError, match="row x lacks"):
        unmet.rows(bad)


def test_every_row_is_judged(request):
    """Runs last (tests/conftest.py): every row whose test ran in this session was judged by
    it, so no row outlives its check."""
    ran = {i.nodeid.split("[")[0] for i in request.session.items}
    due = [r["id"] for r in ROWS if r["check"] in ran and r["id"] not in unmet.JUDGED]
    assert not due, f"rows not judged by the test they name: {due}"
