"""Every declared cell passes every sign-off check (results written by the stages of
`make test` under build/signoff/<cell>/). A missing result is a failure, never a skip."""
import json

import pytest

from pilar.cells import CELLS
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


@pytest.mark.parametrize("cell", NAMES)
def test_copycheck(cell):
    r = result(cell, "copy")
    assert not r["kit_names_found"], r["kit_names_found"]
    assert r["closest_ratio"] > 0.05, f"{cell} is within 5% of {r['closest']}"


def test_extraction_is_reproducible(tmp_path):
    """One layout, extracted twice, gives the same netlist: Magic's capacitor order changes from
    run to run, and ngspice's round-off (so the Liberty bits) follows element order."""
    from pilar.signoff.extract import extract
    lib = BUILD / "gds" / "pilar.gds"
    a = extract(lib, "pilar__xor2_1", tmp_path / "a", "pex").read_text()
    b = extract(lib, "pilar__xor2_1", tmp_path / "b", "pex").read_text()
    assert a.count("\nC") > 20, "no parasitic capacitors extracted"
    assert a == b
