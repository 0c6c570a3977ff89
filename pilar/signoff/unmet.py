"""The one list of unmet figures (unmet.toml at the top of the repository).

A shortfall lives there and nowhere else: no test is skipped or marked as an expected failure.
A test whose target is not met calls judge(): it passes only while the list has the row and the
row's measured value is what the test measured now (within the check's own tolerance); a target
met while its row is still listed fails the test until the row is deleted.

  python -m pilar.signoff.unmet            print the list (`make unmet`, and .ci/run at its end)
  python -m pilar.signoff.unmet release    tag the tree and copy lib/ and reports/ under
                                           build/release/<tag>/; refuses, naming the rows,
                                           while the list holds one (`make release`)
UNMET=path selects another list file (the tests' damaged lists).
"""
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIELDS = ("id", "item", "target", "measured", "issue", "check")
JUDGED = set()          # ids judged in this process (tests/test_unmet.py: every row has a judge)


def path():
    return Path(os.environ.get("UNMET") or ROOT / "unmet.toml")


def rows(p=None):
    """[row dict] in file order; a malformed list is an error naming the row."""
    p = Path(p or path())
    data = tomllib.loads(p.read_text())
    out = data.get("row", [])
    seen = set()
    for r in out:
        missing = [f for f in FIELDS if f not in r]
        if missing:
            raise ValueError(f"{p}: row {r.get('id', '?')} lacks {missing}")
        if r["id"] in seen:
            raise ValueError(f"{p}: row {r['id']} twice")
        seen.add(r["id"])
    return out


def by_id(p=None):
    return {r["id"]: r for r in rows(p)}


def judge(id, met, measured, value=None, tol=None, count=None, factor=None):
    """Assert the list agrees with what a test measured now.

    met: the target is reached. measured: what the test found, in words (the row's text when
    neither value nor count is given). value (+ tol, absolute, in the value's unit, or factor,
    the most either may exceed the other by) and count: the row's `value` and `count` must
    equal them."""
    JUDGED.add(id)
    listed = by_id()
    if met:
        assert id not in listed, (f"unmet.toml row {id}: target met now ({measured}): delete the "
                                  f"row")
        return
    assert id in listed, (f"target of {id} not met ({measured}) and unmet.toml has no row {id}: "
                          f"fix it, or list it")
    row = listed[id]
    if value is not None:
        assert "value" in row, f"unmet.toml row {id} has no value (measured now: {value})"
        if factor is not None:
            assert row["value"] > 0 and max(row["value"] / value, value / row["value"]) <= factor, \
                f"unmet.toml row {id}: value {row['value']}, measured now {value} (within {factor}x): {measured}"
        else:
            assert abs(row["value"] - value) <= tol, \
                f"unmet.toml row {id}: value {row['value']}, measured now {value} (tolerance {tol}): {measured}"
    if count is not None:
        assert row.get("count") == count, \
            f"unmet.toml row {id}: count {row.get('count')}, measured now {count}: {measured}"
    if value is None and count is None:
        assert row["measured"] == measured, \
            f"unmet.toml row {id}: measured {row['measured']!r}, now {measured!r}"


def table(rs):
    """The whole list under its heading, a row per line: id, issue, item, target, measured."""
    lines = [f"UNMET FIGURES ({len(rs)} rows)"]
    if rs:
        w = max(len(r["id"]) for r in rs)
        lines += [f"{r['id']:<{w}}  #{r['issue']:<3} {r['item']}; target: {r['target']}; "
                  f"measured: {r['measured']}" for r in rs]
    return "\n".join(lines)


def release():
    """Tag HEAD and copy lib/ and reports/ under build/release/<tag>/, only with an empty list."""
    rs = rows()
    if rs:
        sys.exit(f"release refused: {path()} holds {len(rs)} unmet rows: "
                 + ", ".join(r["id"] for r in rs))
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, check=True, capture_output=True,
                                    text=True).stdout.strip()
    if git("status", "--porcelain", "--untracked-files=no"):
        sys.exit("release refused: the work tree has uncommitted changes")
    tag = os.environ.get("TAG") or "pilar-" + git("log", "-1", "--format=%cd", "--date=format:%Y%m%d")
    out = ROOT / "build" / "release" / tag
    tmp = out.with_name(tag + ".tmp")
    shutil.rmtree(tmp, ignore_errors=True)
    for d in ("lib", "reports"):
        shutil.copytree(ROOT / d, tmp / d)
    shutil.rmtree(out, ignore_errors=True)
    tmp.rename(out)
    git("tag", tag)
    print(f"released {tag}: {out}")


if __name__ == "__main__":
    if sys.argv[1:] == ["release"]:
        release()
    elif not sys.argv[1:]:
        print(table(rows()))
    else:
        sys.exit(__doc__)
