"""Every check can fail: each rejects a small damaged input from tests/cases/. Bad input
(a wrong cell name, a missing tool) gets a clear error naming the problem."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pilar import cells as C
from pilar.signoff import copycheck, drc, lvs, sim
from pilar.signoff.damage import damage, load
from pilar.signoff.extract import extract
from pilar.signoff.tools import BUILD, ROOT

CASES = ROOT / "tests" / "cases"
WORK = BUILD / "cases"


def test_drc_rejects_li1_spacing(lib):
    case = load(CASES / "drc_li1_spacing.json")
    gds = damage(lib, case, WORK / "drc" / "damaged.gds")
    workdir = WORK / "drc"
    from pilar.build import placements
    placements(gds, case["cell"], workdir)
    r = drc.check(workdir / "tapped.gds", f"tapped__{case['cell']}", workdir)
    assert r["magic"] > 0 and any("li.3" in k for k in r["magic_rules"]), r
    assert r["klayout"] > 0 and any("li.3" in k for k in r["klayout_rules"]), r
    assert not r["pass"]


def test_lvs_rejects_missing_contact(lib):
    case = load(CASES / "lvs_inv1_no_drain_contact.json")
    gds = damage(lib, case, WORK / "lvs_contact" / "damaged.gds")
    r = lvs.check(gds, case["cell"], C.get(case["cell"]).schematic, WORK / "lvs_contact")
    assert not r["match"] and not r["pass"], r


def test_lvs_rejects_wrong_width(lib):
    r = lvs.check(lib, "pilar__nand2_1", CASES / "lvs_nand2_1_wrong_width.spice", WORK / "lvs_width")
    assert r["property_errors"] and not r["pass"], r


def test_sim_rejects_wrong_model(lib):
    workdir = WORK / "sim_model"
    cell = C.get("pilar__nand2_1")
    netlist = extract(lib, cell.name, workdir, "pex")
    r = sim.check(cell, netlist, workdir, model=CASES / "sim_nand2_1_as_and2.v")
    assert not r["pass"] and r["tt"]["mismatches"], r


def test_sim_rejects_cut_output(lib):
    case = load(CASES / "sim_nor2_1_cut_output.json")
    workdir = WORK / "sim_cut"
    gds = damage(lib, case, workdir / "damaged.gds")
    netlist = extract(gds, case["cell"], workdir, "pex")
    r = sim.check(C.get(case["cell"]), netlist, workdir)
    assert not r["pass"], r


def test_copycheck_rejects_kit_copy(tmp_path):
    case = load(CASES / "copy_kit_inv_1.json")
    gds = str(tmp_path / "copy.gds")
    copycheck.make_kit_copy(gds, case["kit_cell"], case["as"])
    r = copycheck.check(gds, case["as"])
    assert not r["pass"] and r["closest"] == case["kit_cell"] and r["closest_ratio"] <= 0.05, r


def test_copycheck_rejects_kit_subcell(tmp_path):
    case = load(CASES / "copy_kit_inv_1.json")
    gds = str(tmp_path / "sub.gds")
    copycheck.make_kit_subcell(gds, case["kit_cell"], case["as"])
    r = copycheck.check(gds, case["as"])
    assert not r["pass"] and case["kit_cell"] in r["kit_names_found"], r


def test_unknown_cell_is_named(lib, tmp_path):
    for module in ("drc", "lvs", "copycheck"):
        p = subprocess.run([sys.executable, "-m", f"pilar.signoff.{module}", str(lib), "pilar__nope_1",
                            str(tmp_path / "out.json")], cwd=ROOT, capture_output=True, text=True)
        assert p.returncode != 0 and "pilar__nope_1" in p.stderr, (module, p.stderr[-300:])
        assert not (tmp_path / "out.json").exists()


def test_missing_tool_is_named(tmp_path):
    """With magic and ngspice off PATH the run stops at once and names them."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("netgen", "klayout", "iverilog", "vvp", "openroad", "sta", "yosys"):
        (bindir / tool).symlink_to(shutil.which(tool))
    env = {**os.environ, "PATH": f"{bindir}:/bin"}
    p = subprocess.run([sys.executable, "-m", "pilar.signoff.tools"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "magic" in p.stderr and "ngspice" in p.stderr, p.stderr


def test_cmp4_swapped_ab_is_rejected(lib):
    """pilar__cmp4_1 with A and B exchanged (pin labels swapped): LVS fails, and the extracted
    simulation fails on GT (EQ is symmetric in A and B, so only GT can catch it)."""
    case = load(CASES / "cmp4_swap_ab.json")
    workdir = WORK / "cmp4_swap"
    gds = damage(lib, case, workdir / "damaged.gds")
    cell = C.get(case["cell"])
    r = lvs.check(gds, cell.name, cell.schematic, workdir / "lvs")
    assert not r["match"] and not r["pass"], r
    netlist = extract(gds, cell.name, workdir / "sim", "pex")
    s = sim.check(cell, netlist, workdir / "sim")
    assert not s["pass"], s
    for corner in ("tt", "ss"):
        bad = {m["output"] for m in s[corner]["mismatches"]}
        assert bad == {"GT"}, (corner, bad)
        assert len(s[corner]["mismatches"]) == 2 * 120, corner    # every A != B vector, A < B and A > B


# ---- checks that could once pass on nothing (issue 12): each rejects its damaged input -------
def test_magic_drc_refuses_a_missing_cell(lib):
    """Magic's `load` of a cell that is not in the GDS makes a new empty one with 0 errors: the
    DRC script must refuse instead (tests/cases/drc_missing_cell.json)."""
    case = load(CASES / "drc_missing_cell.json")
    with pytest.raises(RuntimeError, match=f"cell {case['cell']} is not in"):
        drc.magic_drc(lib, case["cell"], WORK / "drc_missing")
    assert not (WORK / "drc_missing" / f"magic_{case['cell']}.txt").exists()


def test_magic_drc_refuses_an_empty_cell(lib):
    """A cell with no shapes (tests/cases/drc_empty_cell.json: the library plus an empty cell)."""
    import klayout.db as kdb
    case = load(CASES / "drc_empty_cell.json")
    ly = kdb.Layout()
    ly.read(str(lib))
    ly.create_cell(case["cell"])
    gds = WORK / "drc_empty" / "with_empty.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    with pytest.raises(RuntimeError, match=f"cell {case['cell']} in .* has no shapes"):
        drc.magic_drc(gds, case["cell"], WORK / "drc_empty")


def test_copycheck_rejects_shifted_kit_copy(tmp_path):
    """The kit cell moved by whole tracks inside a wider outline (tests/cases/
    copy_kit_inv_1_shifted.json) is still found."""
    case = load(CASES / "copy_kit_inv_1_shifted.json")
    gds = str(tmp_path / "shifted.gds")
    copycheck.make_kit_shifted(gds, case["kit_cell"], case["as"], case["tracks"])
    r = copycheck.check(gds, case["as"])
    assert not r["pass"] and r["closest"] == case["kit_cell"] and r["closest_ratio"] <= 0.05, r
    assert r["closest_at"]["shift_tracks"] == case["tracks"], r


def test_copycheck_rejects_an_empty_kit(lib, tmp_path):
    """With no kit cell to compare (tests/cases/copy_empty_kit.json: a kit GDS holding one empty
    cell), the check fails instead of passing with an infinite ratio."""
    import klayout.db as kdb
    case = load(CASES / "copy_empty_kit.json")
    ly = kdb.Layout()
    ly.create_cell(case["kit_cell"])
    kit = str(tmp_path / "empty_kit.gds")
    ly.write(kit)
    r = copycheck.check(str(lib), case["cell"], kit)
    assert r["kit_cells"] == 0 and not r["pass"], r


def test_gls_rejects_a_truncated_trace():
    """The routed netlist's trace cut short (tests/cases/gls_truncated_trace.json) or one sample
    changed: the block's gate-level comparison fails."""
    from pilar.signoff import block
    case = load(CASES / "gls_truncated_trace.json")
    rtl = (BUILD / "block" / "gls" / "rtl" / "trace.txt").read_text().splitlines()
    net = (BUILD / "block" / "gls" / "gls" / "trace.txt").read_text().splitlines()
    assert block.compare_traces(rtl, net, block.samples())["pass"]
    short = block.compare_traces(rtl, net[:case["keep_lines"]], block.samples())
    assert not short["pass"] and short["mismatches"] == len(rtl) - case["keep_lines"], short
    both = block.compare_traces(rtl[:case["keep_lines"]], net[:case["keep_lines"]], block.samples())
    assert not both["pass"], "two equally short traces must not pass"
    k = case["change_line"]
    changed = net[:k] + [net[k].replace("=0", "=1", 1) if "=0" in net[k] else net[k].replace("=1", "=0", 1)] + net[k + 1:]
    bad = block.compare_traces(rtl, changed, block.samples())
    assert not bad["pass"] and bad["mismatches"] == 1, bad


def test_block_stage_fails_on_a_failed_check(tmp_path):
    """A block run with one failed check (tests/cases/block_failed_drc.json) makes
    `pilar.signoff.block check` exit non-zero naming it, and so the block stage fail."""
    import shutil
    case = load(CASES / "block_failed_drc.json")
    for f in (BUILD / "block").glob("*.json"):
        shutil.copy(f, tmp_path / f.name)
    ok = subprocess.run([sys.executable, "-m", "pilar.signoff.block", "check", str(tmp_path)],
                        cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    r = json.loads((tmp_path / f"{case['result']}.json").read_text())
    r.update(case["set"])
    (tmp_path / f"{case['result']}.json").write_text(json.dumps(r))
    p = subprocess.run([sys.executable, "-m", "pilar.signoff.block", "check", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and f"{case['result']}: failed" in p.stderr, p.stderr
    (tmp_path / "gls.json").unlink()
    p = subprocess.run([sys.executable, "-m", "pilar.signoff.block", "check", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "gls: no result" in p.stderr, p.stderr
