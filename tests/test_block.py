"""The demonstration block (blocks/pilar_block.v, `make block`): routed in OpenROAD with every
PILAR cell and signed off on its merged GDS. Results under build/block/; a missing result is a
failure, never a skip."""
import json
import re

import pytest

from pilar.cells import CELLS
from pilar.signoff import block, unmet
from pilar.signoff.drc import KLAYOUT_SECTIONS
from pilar.signoff.tools import BUILD

B = BUILD / "block"


def result(name):
    path = B / f"{name}.json"
    assert path.exists(), f"no {path}: did `make block` run?"
    return json.loads(path.read_text())


# Every cell of pilar/cells.py, pilar__cmp4_1 included (30.8 um wide with its own tap column:
# pnr.tcl places it fixed at the left of the second row and removes the tap cells under it).
CELL_CASES = [c.name for c in CELLS]


@pytest.mark.parametrize("cell", CELL_CASES)
def test_every_cell_is_used(cell):
    r = result("coverage")
    assert cell in r["count"], f"{cell} (pilar/cells.py) is not placed in the block"


def test_only_pilar_cells():
    assert not result("coverage")["foreign"]


def test_double_height_rails():
    r = result("rails")
    assert r["double_height"] > 0
    assert not r["bad"], r["bad"]
    assert r["rails"] > 0 and not r["wrong_rails"], r["wrong_rails"]


def test_rails_check_rejects_an_odd_row(tmp_path, monkeypatch):
    """A double-height instance moved up by one row (VPWR on its outer rails) must fail."""
    src = (B / f"{block.TOP}.def").read_text()
    units, rows, insts = block.read_def(B / f"{block.TOP}.def")
    name, master, x, y, o = next(i for i in insts if i[1] == "pilar__dnul_1")
    h = round(2.72 * units)
    bad = re.sub(rf"(- {re.escape(name)} {master}\b[^;]*?\( {x} ){y}( \))",
                 rf"\g<1>{y + h}\g<2>", src, count=1)
    assert bad != src, "could not move the instance in the DEF text"
    (tmp_path / f"{block.TOP}.def").write_text(bad)
    monkeypatch.setattr(block, "B", tmp_path)
    block.rails()
    r = json.loads((tmp_path / "rails.json").read_text())
    assert not r["pass"] and r["bad"][0]["inst"] == name


def test_detailed_route_clean():
    r = result("times")["route"]
    assert r["drvs"] == 0, f"detailed route left {r['drvs']} violations (build/block/route_drc.rpt)"


def test_drc():
    r = result("drc")
    assert r["klayout_sections"] == list(KLAYOUT_SECTIONS)
    assert r["magic"] == 0, r["magic_rules"]
    assert r["klayout"] == 0, r["klayout_rules"]


def test_lvs():
    r = result("lvs")
    assert r["match"], r["result"]
    assert not r["property_errors"], r["result"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta(corner):
    r = result("sta")
    c = r[corner]
    assert c["wns"] is not None, "no worst slack reported"
    assert not c["warnings"], c["warnings"]
    assert c["wns"] >= 0, f"setup WNS {c['wns']} ns at {r['period_ns']} ns"
    assert c["whs"] >= 0, f"hold WNS {c['whs']} ns"


def test_gate_level_simulation():
    r = result("gls")
    assert r["expected_lines"] == block.samples() > 0
    assert r["lines"] == r["gls_lines"] == r["expected_lines"], r
    assert r["mismatches"] == 0, r["first"]
    assert r["pass"]


def test_block_verdict():
    """Every check of the block passed and the route is clean (what fails the block stage)."""
    assert not block.verdict(B)


def test_sta_corners():
    """Issue 20: STA at tt, ss and ff, each with its own RC rules from the spec; today tt and ss
    with one RC file (row block-sta-corners)."""
    r = result("sta")
    corners = sorted(k for k in ("tt", "ss", "ff") if k in r)
    rc = {r[k].get("rc") for k in corners}
    met = corners == ["ff", "ss", "tt"] and None not in rc and len(rc) == 3
    unmet.judge("block-sta-corners", met=met, measured=f"corners {', '.join(corners)}; "
                f"{'one RC file' if rc == {None} else 'RC ' + ', '.join(map(str, rc))}")
