"""Every declared cell passes every sign-off check (results written by the stages of
`make test` under build/signoff/<cell>/). A missing result is a failure, never a skip."""
import json

import pytest

from pilar import cells as C
from pilar.cells import CELLS
from pilar.signoff import unmet
from pilar.signoff.drc import KLAYOUT_SECTIONS
from pilar.signoff.tools import BUILD

NAMES = [c.name for c in CELLS]


def result(cell, verb):
    path = BUILD / "signoff" / cell / f"{verb}.json"
    assert path.exists(), f"no {verb} result for {cell}: did `make {verb}` run?"
    return json.loads(path.read_text())


@pytest.mark.parametrize("cell", NAMES)
def test_drc(cell):
    r = result(cell, "drc")
    assert r["pass"]
    assert [l["layout"] for l in r["layouts"]] == [f"tapped__{cell}", f"array__{cell}"]
    for l in r["layouts"]:
        assert l["klayout_sections"] == list(KLAYOUT_SECTIONS), f"{l['layout']}: deck sections"
        assert l["magic"] == 0, f"{l['layout']}: Magic {l['magic_rules']}"
        assert l["klayout"] == 0, f"{l['layout']}: KLayout {l['klayout_rules']}"


@pytest.mark.parametrize("cell", NAMES)
def test_lvs(cell):
    r = result(cell, "lvs")
    assert r["match"], r["result"]
    assert not r["property_errors"], r["result"]


@pytest.mark.parametrize("cell", NAMES)
def test_sim(cell):
    r = result(cell, "sim")
    for corner in ("tt", "ss"):
        assert r[corner]["pass"], f"{corner}: {r[corner]}"
        if r["kind"] == "logic":
            assert r[corner]["vectors"] == 2 ** len(next(c for c in CELLS if c.name == cell).inputs)
        if r["kind"] == "state":
            assert r[corner]["vectors"] >= 4 * 2 ** len(next(c for c in CELLS if c.name == cell).inputs)


@pytest.fixture(scope="module")
def kit_cells():
    """Cells of the kit's hd GDS that have shapes on the compared layers (counted here, apart
    from the copy check's own reader)."""
    import klayout.db as kdb
    from pilar.signoff.copycheck import LAYERS, kit_gds_path
    ly = kdb.Layout()
    ly.read(kit_gds_path())
    idx = [ly.find_layer(*l) for l in LAYERS]
    return sum(any(i is not None and not kdb.Region(c.begin_shapes_rec(i)).is_empty() for i in idx)
               for c in ly.each_cell())


@pytest.mark.parametrize("cell", NAMES)
def test_copycheck(cell, kit_cells):
    r = result(cell, "copy")
    assert kit_cells > 400 and r["kit_cells"] == kit_cells, (r["kit_cells"], kit_cells)
    assert r["compared"] + r["bounded"] == kit_cells and r["compared"] > 0
    assert not r["kit_names_found"], r["kit_names_found"]
    assert r["closest_ratio"] > 0.05, f"{cell} is within 5% of {r['closest']} at {r['closest_at']}"
    assert r["pass"]


@pytest.mark.parametrize("cell", [c.name for c in CELLS if C.holds(c)])
def test_retention(cell):
    """A state cell that claims to hold keeps each stored value for 1 ms at ss, 100 C, in every
    hold state (pilar.signoff.sim retention). One that loses it is a row <cell>-holds, with the
    earliest loss."""
    r = result(cell, "retention")
    assert r["hold_s"] == 1e-3 and r["corner"] == "ss" and r["temp_C"] == 100
    assert r["cases"] and all(c["written_V"] is not None for c in r["cases"])
    first = r["first_loss_s"]
    unmet.judge(f"{cell.split('__')[1]}-holds", met=r["pass"],
                measured="held" if first is None else f"lost after {first * 1e6:.3g} us",
                value=None if first is None else round(first * 1e6, 2),
                tol=None if first is None else max(0.05, 0.02 * first * 1e6),
                count=sum(not c["held"] for c in r["cases"]))


def test_extraction_is_reproducible(tmp_path):
    """One layout, extracted twice, gives the same netlist: Magic's capacitor order changes from
    run to run, and ngspice's round-off (so the Liberty bits) follows element order."""
    from pilar.signoff.extract import extract
    lib = BUILD / "gds" / "pilar.gds"
    a = extract(lib, "pilar__xor2_1", tmp_path / "a", "pex").read_text()
    b = extract(lib, "pilar__xor2_1", tmp_path / "b", "pex").read_text()
    assert a.count("\nC") > 20, "no parasitic capacitors extracted"
    assert a == b
