"""The register macro pilar_regs4x8 (make macro, reports/macro.md): tiled placement DRC, the
structure against the behavioural model, the extracted-cell simulation at tt and ss, and the
routed macro's route, DRC and LVS (issue 14). Its LEF (issue 14) and its post-extraction ratios,
parity-tree skew and Liberty (issue 19) are not built yet: rows of unmet.toml, judged here from
the results that their flow will write under build/macro/."""
import json
import re

import pytest

from pilar.macro import netlist as N
from pilar.signoff import unmet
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


# ---- the routed macro (issues 14 and 19): rows of unmet.toml until their results pass --------
def judged(row, name, what):
    """Judge `row` by build/macro/<name>: absent is "not built", present must pass."""
    path = M / name
    r = json.loads(path.read_text()) if path.exists() else None
    unmet.judge(row, met=bool(r and r.get("pass")), measured="not built" if r is None else f"{what} failing")


def test_routed_macro():
    """Every signal net of the structural netlist routed by OpenROAD on the tiled placement,
    0 detailed-route violations (route.json)."""
    judged("macro-routed", "route.json", "route")


def test_routed_macro_drc():
    """Magic drc(full) 0 and the KLayout deck 0 on build/macro/pilar_regs4x8.gds (routed_drc.json)."""
    judged("macro-drc", "routed_drc.json", "DRC")


def test_routed_macro_lvs():
    """netgen LVS of the extracted routed macro against the structural netlist (routed_lvs.json)."""
    judged("macro-lvs", "routed_lvs.json", "LVS")


def test_routed_macro_pins():
    """The routed DEF's I/O pins: every input on the bottom edge and every output on the top,
    on met4, on the kit's met4 tracks at least two tracks apart, between the power columns, in
    the order that pilar/macro/route.py's doc states."""
    from pilar.macro import place as P
    from pilar.macro import route as R
    path = M / f"{N.TOP}.def"
    assert path.exists(), f"no {path}: did `make macro` run?"
    text = path.read_text()
    right, top = (int(v) / 1000 for v in re.search(r"DIEAREA \( 0 0 \) \( (\d+) (\d+) \)", text).groups())
    col = P.width(P.POWER_COL) * 0.46
    block = text.split("\nPINS", 1)[1].split("\nEND PINS", 1)[0]
    got = {}
    for item in re.split(r"\n\s*- ", block)[1:]:
        if "+ SPECIAL" in item:
            continue
        name = item.split()[0]
        m = re.search(r"\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", item)
        x, y = (int(v) for v in re.search(r"\+ FIXED \( (-?\d+) (-?\d+) \)", item).groups())
        y0, y1 = (y + int(m.group(3))) / 1000, (y + int(m.group(5))) / 1000
        got[name] = (m.group(1), (x + (int(m.group(2)) + int(m.group(4))) / 2) / 1000, y0, y1)
    assert set(got) == set(N.INPUTS) | set(N.OUTPUTS)
    for names, edge in ((N.INPUTS, "bottom"), (N.OUTPUTS, "top")):
        at_edge = (lambda p: p[2] == 0.0) if edge == "bottom" else (lambda p: p[3] == top)
        assert all(got[n][0] == "met4" and at_edge(got[n]) for n in names), (edge, names)
        xs = sorted(got[n][1] for n in names)
        assert xs[0] - R.PIN_W / 2 >= col and xs[-1] + R.PIN_W / 2 <= right - col, xs
        k = [(x - R.M4_OFFSET) / R.M4_PITCH for x in xs]
        assert all(abs(v - round(v)) < 1e-6 for v in k), xs
        assert all(b - a >= R.PIN_PITCH - 1e-6 for a, b in zip(k, k[1:])), xs
        order = sorted(names, key=lambda n: got[n][1])
        lines = R.__doc__.splitlines()
        i = next(k for k, l in enumerate(lines) if l.startswith(f"    {edge}:"))
        stated = lines[i].split(":", 1)[1].split()
        for l in lines[i + 1:]:
            if not l.startswith(" " * 12):
                break
            stated += l.split()
        assert stated == order, \
            f"{edge} order {order} is not the one route.py's doc states"


def test_macro_lef():
    """The macro LEF: CLASS BLOCK, pins on their GDS shapes, OBS; read by OpenROAD (lef.json)."""
    judged("macro-lef", "lef.json", "LEF check")


def test_macro_post_extraction_ratios():
    """Rise/fall ratio of every output of the extracted routed macro at tt and ss; PERR, EQ and
    GT within [0.9, 1.1] at tt (pex_ratios.json)."""
    judged("macro-pex-ratios", "pex_ratios.json", "ratios")


def test_macro_parity_skew():
    """Earliest and latest arrival at PERR<w> over the nine stored bits of each word, at tt and
    ss, on the extracted routed macro (skew.json)."""
    judged("macro-skew", "skew.json", "skew")


def test_macro_liberty():
    """lib/pilar_regs4x8__tt_025C_1v80.lib and __ss_100C_1v60.lib characterized on the extracted
    routed macro, checked against an independent simulation (liberty.json)."""
    judged("macro-liberty", "liberty.json", "Liberty")
