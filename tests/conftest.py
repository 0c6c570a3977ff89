import json
import subprocess
import sys

import pytest

from pilar.signoff.tools import BUILD, ROOT

LIB = BUILD / "gds" / "pilar.gds"


@pytest.fixture(scope="session")
def lib():
    """The library GDS, built if this test run was started without `make test`."""
    if not LIB.exists():
        subprocess.run([sys.executable, "-m", "pilar.build", "gds", str(LIB)], cwd=ROOT, check=True)
    return LIB


def pytest_terminal_summary(terminalreporter):
    """The sign-off stage timings, printed just above pytest's closing pass/fail line."""
    from pilar.signoff.stages import table
    path = BUILD / "timing.json"
    if path.exists():
        t = json.loads(path.read_text())
        terminalreporter.write_sep("=", f"sign-off stage timing ({t['jobs']} cores)")
        terminalreporter.write_line(table(t["stages"], t.get("wall")))


def pytest_collection_modifyitems(session, config, items):
    """The check that every row of unmet.toml was judged runs after every test that judges."""
    last = [i for i in items if i.name == "test_every_row_is_judged"]
    items[:] = [i for i in items if i not in last] + last


def pytest_sessionfinish(session, exitstatus):
    """No test may be skipped or pass as an expected failure: a shortfall is a row of unmet.toml,
    judged by a test that passes or fails. Any skip or xfail turns the run red."""
    rep = session.config.pluginmanager.get_plugin("terminalreporter")
    if rep is None:
        return
    odd = {k: len(rep.stats.get(k, [])) for k in ("skipped", "xfailed", "xpassed")}
    if any(odd.values()):
        rep.write_line(f"FAILED: skipped or expected-failure outcomes are not allowed: {odd}", red=True)
        session.exitstatus = 1
