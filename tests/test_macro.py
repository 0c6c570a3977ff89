"""The register macro pilar_regs4x8 (make macro, reports/macro.md): tiled placement DRC, the
structure against the behavioural model, the extracted-cell simulation at tt and ss.
The 52-step sequence with the parity-tree skew and the derived Liberty (`make macro-full`,
about 20 CPU minutes per corner) is not part of `make test`, so no test here reads it."""
import json

import pytest

from pilar.macro import netlist as N
from pilar.signoff.tools import BUILD

M = BUILD / "macro"


def load(name):
    path = M / name
    assert path.exists(), f"no {path}: did `make macro` run?"
    return json.loads(path.read_text())


def test_tiled_drc_clean():
    r = load("drc.json")
    assert r["magic"] == 0, r["magic_rules"]
    assert r["klayout"] == 0, r["klayout_rules"]
    assert len(r["klayout_sections"]) == 3, r["klayout_sections"]
    assert not r["rail_faults"]


def test_tiling_lvs_match():
    """Cells and power only: every signal pin is its own net on both sides (not routed)."""
    r = load("lvs.json")
    assert r["match"] and not r["property_errors"], r["result"]


def test_structure_matches_model():
    r = load("logic.json")
    assert r["match"] and r["mismatched_steps"] == 0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sim_matches_model(corner):
    r = load(f"quick_{corner}.json")
    assert r["match"], r["mismatches"][:5]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_injection_flags_only_its_word(corner):
    r = load(f"quick_{corner}.json")["injection"]
    assert r["perr_model"] == ["0", "0", "1", "0"]
    hi = [v > 0.9 for v in r["perr_sim"]]
    lo = [v < 0.1 for v in r["perr_sim"]]
    assert hi == [False, False, True, False] and lo == [True, True, False, True], r["perr_sim"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_compare_cases_covered(corner):
    r = load(f"quick_{corner}.json")
    cases = {(c["EQ"], c["GT"]) for c in r["compare_cases"]}
    assert {("1", "0"), ("0", "1"), ("0", "0")} <= cases      # equal, greater, smaller
    got = {c["name"]: (c["EQ"], c["GT"]) for c in r["compare_cases"]}
    for rel in ("<", ">"):
        for bit in ("lowest", "highest"):
            name = f"w0 {rel} w1 by the {bit} bit"
            assert got.get(name) == ("0", "1" if rel == ">" else "0"), (name, got.get(name))
