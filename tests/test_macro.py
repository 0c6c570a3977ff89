"""The register macro pilar_regs4x8 (make macro, reports/macro.md): tiled placement DRC, the
structure against the behavioural model, the extracted-cell simulation at tt and ss, the routed
macro's route, DRC, LVS and LEF (issue 14) with the damaged copies they must reject. Its
post-extraction ratios, parity-tree skew and Liberty (issue 19) are not built yet: rows of
unmet.toml, judged here from the results that their flow will write under build/macro/."""
import json
import re

import pytest

from pilar.macro import netlist as N
from pilar.signoff import unmet
from pilar.signoff.drc import KLAYOUT_SECTIONS
from pilar.signoff.tools import BUILD, ROOT

M = BUILD / "macro"
CASES = ROOT / "tests" / "cases"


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
    0 detailed-route violations within the iteration cap (route.json)."""
    r = load("route.json")
    assert r["drvs"] == 0 and r["pass"], f"{r['drvs']} violations left (build/macro/route_drc.rpt)"
    assert r["iterations"] <= r["iteration_cap"]


def test_routed_macro_drc():
    """Magic drc(full) 0 and the KLayout deck 0 (feol, beol, offgrid ran) on
    build/macro/pilar_regs4x8.gds; every double-height instance with VGND on both outer rails,
    read from the routed DEF (routed_drc.json)."""
    r = load("routed_drc.json")
    assert r["klayout_sections"] == list(KLAYOUT_SECTIONS)
    assert r["magic"] == 0, r["magic_rules"]
    assert r["klayout"] == 0, r["klayout_rules"]
    rails = r["rails_check"]
    assert rails["double_height"] == 4 * 9 and not rails["bad"], rails
    assert r["pass"]


def test_routed_macro_lvs():
    """netgen LVS of the extracted routed macro against the structural netlist with power,
    read with our cells' schematics: a unique match, no property error, no pin mismatch."""
    r = load("routed_lvs.json")
    assert r["match"] and r["result"].startswith("Circuits match uniquely"), r["result"]
    assert not r["property_errors"] and not r["pin_mismatch"]
    assert r["pass"]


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
    """The macro LEF (build/macro/pilar_regs4x8.lef, from the routed GDS): CLASS BLOCK, SIZE the
    prBoundary, every pin on GDS metal of its layer and net, every GDS pin label a LEF pin, and
    OpenROAD reads it with the kit's technology LEF and the cell LEF without a warning."""
    r = load("lef.json")
    assert not r["errors"], r["errors"]
    assert r["pins"] == len(N.INPUTS) + len(N.OUTPUTS) + len(N.POWER)
    assert r["openroad"]["cells"] == 1 and not r["openroad"]["warnings"], r["openroad"]
    assert r["pass"]


def test_macro_lef_committed():
    """lib/pilar_regs4x8.lef equals the one the routed GDS gives now (`make views` copies it)."""
    fresh, committed = M / f"{N.TOP}.lef", ROOT / "lib" / f"{N.TOP}.lef"
    assert fresh.exists(), f"no {fresh}: did `make macro` run?"
    assert committed.exists(), f"lib/{N.TOP}.lef is not committed: run `make views`"
    assert committed.read_text() == fresh.read_text(), f"lib/{N.TOP}.lef is stale: run `make views`"


def test_macro_in_block():
    """OpenROAD reads the macro LEF without a warning, places pilar_regs4x8 FIXED in a small block
    (blocks/pilar_macro_top.v) and routes 17 of its 50 signal pins (9 driven or read, 8 tied)
    with 0 violations; the merged GDS (our cells and the routed macro) is Magic drc(full) 0 and
    KLayout 0 with its three sections, and netgen LVS against OpenROAD's powered netlist with
    the macro's structural netlist matches uniquely (the macro and the top each compared) with
    no property errors."""
    r = load("in_block.json")
    assert r["lef_cells"] == 1 and r["lef_warnings"] == [], r["lef_warnings"]
    assert r["unexpected_warnings"] == [], r["unexpected_warnings"]
    assert r["route_drvs"] == 0, f"{r['route_drvs']} detailed-route violations"
    d = r["drc"]
    assert d["magic"] == 0, d["magic_rules"]
    assert d["klayout"] == 0, d["klayout_rules"]
    assert d["klayout_sections"] == ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"]
    v = r["lvs"]
    assert v["match"] and v["result"] == "Circuits match uniquely.", v["result"]
    assert not v["property_errors"] and not v["pin_mismatch"]
    assert v["circuits"][N.TOP].startswith("Netlists match") and \
        v["circuits"]["pilar_macro_top"] == "Netlists match uniquely.", v["circuits"]
    assert r["pass"]


def test_macro_straps_take_a_via4():
    """A chip's met5 power grid reaches the macro through via4s on its met4 straps: a strap is
    as wide as a via4 with its met4 enclosure on both sides (PDKMaster's via4 rules), and in the
    block test a met5 grid over the macro drops via4s on the straps of both nets."""
    from pilar import tech
    from pilar.macro import layout as L
    assert L.STRAP_W >= tech.VIA4 + 2 * tech.M4_VIA4_ENC
    vias = load("in_block.json")["macro_strap_via4"]
    assert all(vias.get(n, 0) > 0 for n in N.POWER), vias


# ---- damaged copies of the routed macro that its checks must reject --------------------------
def test_macro_lvs_rejects_a_cut_wire():
    """The routed DEF with one segment of an output's wire removed (tests/cases/
    macro_cut_wire.json), merged again: LVS fails."""
    from pilar.macro import signoff as S
    case = json.loads((CASES / "macro_cut_wire.json").read_text())
    work = BUILD / "cases" / "macro_cut"
    work.mkdir(parents=True, exist_ok=True)
    seg = S.cut_wire(M / f"{N.TOP}.def", case["net"], work / "cut.def")
    S.merge(BUILD / "gds" / "pilar.gds", work / "cut.def", M / f"{N.TOP}_tiled.gds", work / "cut.gds")
    S.lvs(work / "cut.gds", work / "lvs.json", work / "lvs")
    r = json.loads((work / "lvs.json").read_text())
    assert not r["pass"] and not r["match"], (seg, r)


def test_macro_lvs_rejects_swapped_output_labels():
    """The routed GDS with two output pin labels exchanged (tests/cases/macro_swap_outputs.json):
    LVS fails on the pins."""
    from pilar.macro import signoff as S
    from pilar.signoff.damage import damage
    case = json.loads((CASES / "macro_swap_outputs.json").read_text())
    work = BUILD / "cases" / "macro_swap"
    gds = damage(M / f"{N.TOP}.gds", case, work / "swapped.gds")
    S.lvs(gds, work / "lvs.json", work / "lvs")
    r = json.loads((work / "lvs.json").read_text())
    assert not r["pass"], r


def test_macro_lef_check_rejects_a_moved_pin(tmp_path):
    """The macro LEF with one pin's rectangle moved onto another pin's shape (tests/cases/
    macro_lef_moved_pin.json): the LEF check names it."""
    from pilar.views import lef
    case = json.loads((CASES / "macro_lef_moved_pin.json").read_text())
    good = (M / f"{N.TOP}.lef").read_text()
    views = lef.parse(M / f"{N.TOP}.lef")[N.TOP]
    (la, a), (lb, b) = views["pins"][case["pin"]][0], views["pins"][case["onto"]][0]
    rect = lambda r: "RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"
    pin = re.search(rf"  PIN {case['pin']}\n.*?  END {case['pin']}\n", good, re.S).group(0)
    bad = good.replace(pin, pin.replace(rect(a), rect(b), 1))
    assert bad != good
    (tmp_path / "bad.lef").write_text(bad)
    r = lef.check_block(M / f"{N.TOP}.gds", N.TOP, tmp_path / "bad.lef")
    assert not r["pass"] and any(e.startswith(case["pin"]) and "lies on net" in e for e in r["errors"]), r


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
