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
