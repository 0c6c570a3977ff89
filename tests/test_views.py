"""The library views in lib/ are current and correct (results of the `lef`, `lib` and `views`
stages under build/views/). A missing result is a failure, never a skip."""
import json
import re
import subprocess
import sys

import pytest

from pilar import cells as C
from pilar.cells import CELLS
from pilar.signoff import unmet
from pilar.signoff.tools import BUILD, ROOT, pdk
from pilar.views import char as CH
from pilar.views import check
from pilar.views.char import CORNERS
from pilar.views.check import INTERP_SEEDS, INTERP_TOL, SWEEP_CELLS

VIEWS = BUILD / "views"
CASES = ROOT / "tests" / "cases"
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
    """The seeded arc per cell (interp.json) and the sweep of the known weak region
    (sweep.json), each point within 10% of the Liberty's bilinear interpolation. Points above it
    are the row interp-10pct (count and worst error)."""
    r, sw = result("interp.json"), result("sweep.json")
    print(f"interpolation draw: seeds {r['seeds']}")
    assert r["seeds"] == list(INTERP_SEEDS), "the check ran on other seeds than the repository's"
    cells = [c for c in CELLS if c.kind in ("logic", "state")]
    assert [(p["seed"], p["cell"]) for p in r["points"]] == [(s, c.name) for s in INTERP_SEEDS for c in cells]
    assert sw["tolerance"] == r["tolerance"] == INTERP_TOL
    assert len(sw["points"]) == sum(2 * (len(CH.LOADS) - 1) * len(C.get(n).inputs) * len(C.get(n).outputs)
                                    for n in SWEEP_CELLS)
    points = r["points"] + sw["points"]
    bad = [p for p in points if not p["pass"]]
    worst = max(max(p["delay"]["error"], p["transition"]["error"]) for p in points)
    unmet.judge("interp-10pct", met=not bad, measured=f"{len(bad)} points above 10%, worst {worst:.1%}",
                count=len(bad), value=round(100 * worst, 1), tol=0.1)


def test_interpolation_draw_repeats(tmp_path):
    """The draw is a function of the seed alone: drawn twice it picks the same points, and they
    are the points the check simulated."""
    r = result("interp.json")
    by = {(p["seed"], p["cell"]): p for p in r["points"]}
    for seed in INTERP_SEEDS:
        for c in (c for c in CELLS if c.kind in ("logic", "state")):
            a = check.draw(seed, c, tmp_path / "a" / c.name)
            assert a == check.draw(seed, c, tmp_path / "b" / c.name)
            slew, load = check.between(*a[2:])
            p = by[(seed, c.name)]
            assert (p["corner"], p["slew_ns"], p["load_pF"]) == (a[0], slew, load)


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
    """abc maps the design onto pilar cells only, and the mapped netlist computes the design on
    every input vector."""
    r = result("yosys.json")
    assert r["used"] and not r["foreign"], r
    eq = r["equivalence"]
    assert eq["vectors"] == eq["expected"] == 512 and eq["mismatches"] == 0, eq
    assert r["pass"]


def test_yosys_check_rejects_a_wrong_mapping(tmp_path):
    """The mapped netlist with one cell exchanged (tests/cases/yosys_wrong_cell.json) fails."""
    case = json.loads((CASES / "yosys_wrong_cell.json").read_text())
    good = (VIEWS / "yosys" / "mapped.v").read_text()
    old, new = case["replace"]
    bad = re.sub(rf"^(\s*){old}\b", rf"\g<1>{new}", good, count=1, flags=re.M)
    assert bad != good, f"no {old} in the mapped netlist"
    (tmp_path / "mapped.v").write_text(bad)
    r = check.mapped_check(tmp_path / "mapped.v", tmp_path / "equiv")
    assert not r["pass"] and r["equivalence"]["mismatches"] > 0, r


# ---- Liberty contents a timing tool relies on (issues 17 and 18: rows of unmet.toml) ----------
def liberty(corner):
    return check.parse_liberty((ROOT / "lib" / f"{CORNERS[corner][3]}.lib").read_text())


def cell_group(lib, name):
    return next(g for n, a, g in lib[2]["groups"] if n == "cell" and a[0] == name)


def senses(cg):
    """{(related pin, output): {timing_sense}} of a cell's combinational arcs."""
    out = {}
    for n, a, pg in cg["groups"]:
        if n != "pin":
            continue
        for tn, _, tg in pg["groups"]:
            if tn == "timing" and tg["attrs"].get("timing_type", "combinational") == "combinational":
                out.setdefault((tg["attrs"]["related_pin"], a[0]), set()).add(tg["attrs"].get("timing_sense"))
    return out


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """{cell: the Verilog model's table (char.behaviour)} of every logic and state cell, once."""
    work = tmp_path_factory.mktemp("models")
    return {c.name: CH.behaviour(c, work / c.name) for c in CELLS if c.kind in ("logic", "state")}


def test_arc_senses(tables):
    """An arc whose sense depends on the other inputs (from the Verilog model) is written with
    both senses or as non_unate, at every corner; the rest is the row liberty-arc-senses."""
    one = []
    for corner in CORNERS:
        lib = liberty(corner)
        for c in CELLS:
            if c.kind != "logic":
                continue
            table = tables[c.name]
            got = senses(cell_group(lib, c.name))
            for i, pin in enumerate(c.inputs):
                for k, o in enumerate(c.outputs):
                    moves = {(table[(v[:i] + (1,) + v[i + 1:], None)][k], table[(v[:i] + (0,) + v[i + 1:], None)][k])
                             for v, _ in table}
                    if (1, 0) in moves and (0, 1) in moves:
                        s = got.get((pin, o), set())
                        if "non_unate" not in s and not {"positive_unate", "negative_unate"} <= s:
                            one.append(f"{corner} {c.name} {pin}->{o}")
    unmet.judge("liberty-arc-senses", met=not one, measured=f"{len(one)} arcs with one sense",
                count=len(one))


def test_leakage_states(tables):
    """Every input state of a combinational cell, and every reachable (input, stored value) of a
    state cell, has a leakage_power with its `when`, at every corner."""
    missing = 0
    for corner in CORNERS:
        lib = liberty(corner)
        for c in CELLS:
            if c.kind not in ("logic", "state"):
                continue
            states = {(v, out) for (v, _), out in tables[c.name].items()}
            listed = [g for n, _, g in cell_group(lib, c.name)["groups"] if n == "leakage_power"]
            missing += max(0, len(states) - len({g["attrs"].get("when") for g in listed}))
    unmet.judge("liberty-leakage-states", met=not missing,
                measured=f"{missing} (cell, state) leakage entries missing", count=missing)


def test_loop_parts_dont_use():
    """The latch-loop parts (pilar/cells.py part=True) are dont_use for synthesis."""
    lib = liberty("tt")
    parts = [c.name for c in CELLS if c.part]
    assert parts
    open_ = [n for n in parts if cell_group(lib, n)["attrs"].get("dont_use") != "true"]
    unmet.judge("loop-parts-dont-use", met=not open_, measured=", ".join(open_) + " not dont_use")


KIT_LIB = pdk() / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.mark.parametrize("cell", ["pilar__dnul_1", "pilar__dnulk_1"])
def test_latch_d_pin(cell):
    """D is a gate input: its capacitance at tt at most D_CAP_FACTOR x the kit dlxtp_1's."""
    kit = re.search(r'cell \("sky130_fd_sc_hd__dlxtp_1"\).*?pin \("D"\) \{.*?\bcapacitance : ([\d.]+)',
                    KIT_LIB.read_text(), re.S)
    assert kit, f"no dlxtp_1 D capacitance in {KIT_LIB}"
    pin = next(g for n, a, g in cell_group(liberty("tt"), cell)["groups"] if n == "pin" and a[0] == "D")
    ours, theirs = float(pin["attrs"]["capacitance"]) * 1e3, float(kit.group(1)) * 1e3
    unmet.judge(f"{cell.split('__')[1]}-d-pin", met=ours <= D_CAP_FACTOR * theirs,
                measured=f"{ours:.2f} fF (dlxtp_1 {theirs:.2f} fF)", value=round(ours, 2), tol=0.05)


D_CAP_FACTOR = 2.0


def test_independent_liberty_bench():
    """Issue 17's bench, sharing no code with the characterizer: every Liberty entry type at an
    on-grid and a between-grid point, every arc in every side-input state (build/views/bench.json)."""
    path = VIEWS / "bench.json"
    r = json.loads(path.read_text()) if path.exists() else None
    unmet.judge("liberty-bench", met=bool(r and r.get("pass")),
                measured="not built" if r is None else "built, failing")


def test_latch_drive():
    """Issue 18's drive test: D of pilar__dnul_1 driven by inv_1 and buf_2, STA's D->Q within 10%
    of simulation (build/views/drive.json)."""
    path = VIEWS / "drive.json"
    r = json.loads(path.read_text()) if path.exists() else None
    unmet.judge("latch-drive-test", met=bool(r and r.get("pass")),
                measured="not built" if r is None else "built, failing")
