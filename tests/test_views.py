"""The library views in lib/ are current and correct (results of the `lef`, `lib` and `views`
stages under build/views/). A missing result is a failure, never a skip."""
import json
import re
import subprocess
import sys

import pytest

from pilar.cells import CELLS
from pilar.signoff.tools import BUILD, ROOT
from pilar.views.char import CORNERS

VIEWS = BUILD / "views"
FILES = ["pilar.lef", "pilar.v"] + [f"{v[3]}.lib" for v in CORNERS.values()]
NAMES = [c.name for c in CELLS]


def result(name):
    path = VIEWS / name
    assert path.exists(), f"no {path}: did `make views` run?"
    return json.loads(path.read_text())


def undated(text):
    return re.sub(r'^\s*(date|revision)\s*:.*$', "", text, flags=re.M)


@pytest.mark.parametrize("name", FILES)
def test_committed_view_is_current(name):
    """lib/ equals a fresh regeneration: a stale view cannot land."""
    fresh, committed = VIEWS / name, ROOT / "lib" / name
    assert fresh.exists(), f"no regenerated {fresh}"
    assert committed.exists(), f"lib/{name} is not committed: run `make views`"
    assert undated(committed.read_text()) == undated(fresh.read_text()), \
        f"lib/{name} is stale: run `make views` and commit lib/"


@pytest.mark.parametrize("cell", NAMES)
def test_lef_matches_layout(cell):
    r = result("lef_check.json")["cells"][cell]
    assert r["pass"], r["errors"]


def test_lef_rejects_moved_pin(tmp_path):
    """A LEF whose pin rectangle sits on another net's shape must fail the check."""
    from pilar.views import lef
    good = (VIEWS / "pilar.lef").read_text()
    views = lef.parse(VIEWS / "pilar.lef")
    a = next(r for l, r in views["pilar__nand2_1"]["pins"]["A"] if l == "li1")
    b = next(r for l, r in views["pilar__nand2_1"]["pins"]["B"] if l == "li1")
    rect = lambda r: "RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"
    block = re.search(r"MACRO pilar__nand2_1\n.*?END pilar__nand2_1\n", good, re.S).group(0)
    bad = good.replace(block, block.replace(rect(a), rect(b), 1))
    assert bad != good
    (tmp_path / "bad.lef").write_text(bad)
    res = lef.check(BUILD / "gds" / "pilar.gds", tmp_path / "bad.lef")
    assert not res["pilar__nand2_1"]["pass"]
    assert any("lies on net" in e and "A" in e for e in res["pilar__nand2_1"]["errors"])


def test_verilog_is_the_sim_models():
    """lib/pilar.v holds exactly the models the extracted simulation compares against."""
    text = (ROOT / "lib" / "pilar.v").read_text()
    for c in CELLS:
        body = "\n".join(l for l in c.model.read_text().strip().splitlines() if not l.startswith("`timescale"))
        assert body in text, f"{c.name}: lib/pilar.v differs from {c.model}"
    for define in ([], ["-DUSE_POWER_PINS"]):
        p = subprocess.run(["iverilog", *define, "-o", "/dev/null", str(ROOT / "lib" / "pilar.v")],
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_covers_every_cell(corner):
    text = (ROOT / "lib" / f"{CORNERS[corner][3]}.lib").read_text()
    for c in CELLS:
        assert f'cell ("{c.name}")' in text, f"{c.name} missing at {corner}"
    idx = re.search(r'lu_table_template \("delay_7x7"\) \{.*?index_1 \("([^"]*)"\).*?index_2 \("([^"]*)"\)',
                    text, re.S)
    assert len(idx.group(1).split(",")) >= 7 and len(idx.group(2).split(",")) >= 7
    dnul = re.search(r'cell \("pilar__dnul_1"\) \{.*?\n  \}\n', text, re.S).group(0)
    for key in ("latch (", "setup_falling", "hold_falling", "min_pulse_width_high", "rising_edge"):
        assert key in dnul, f"pilar__dnul_1 at {corner} has no {key}"


def test_interpolation():
    """One random arc per cell, between index points, within 10% of the Liberty."""
    r = result("interp.json")
    print(f"seed {r['seed']}")
    assert len(r["cells"]) == sum(c.kind in ("logic", "state") for c in CELLS)
    bad = {k: v for k, v in r["cells"].items() if not v["pass"]}
    assert not bad, f"seed {r['seed']}: {bad}"


def test_opensta():
    r = result("sta.json")
    for corner, warnings in r["libs"].items():
        assert not warnings, f"OpenSTA warns on the {corner} Liberty: {warnings}"
    assert not r["link_warnings"], r["link_warnings"]
    assert r["paths"] and all(p["path"] for p in r["paths"].values()), r["paths"]


def test_openroad_reads_views():
    r = result("openroad.json")
    assert r["cells"] == len(CELLS) and not r["warnings"], r


def test_yosys_abc():
    r = result("yosys.json")
    assert r["used"] and not r["foreign"], r
