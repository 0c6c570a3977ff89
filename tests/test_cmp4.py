"""pilar__cmp4_1 beside the yosys + abc mapping of its function onto sky130_fd_sc_hd, in one
extracted bench (make kitcmp, reports/cmp4.md): the issue's target is faster than the kit;
its area and rise/fall balance targets are judged against unmet.toml."""
import json

import pytest

from pilar import cells as C
from pilar.signoff import unmet
from pilar.signoff.logic import RATIO_BAND
from pilar.signoff.tools import BUILD

CMP4 = C.get("pilar__cmp4_1")
AREA_TARGET = 60.0      # um2, issue 4


def kitcmp():
    path = BUILD / "signoff" / "kitcmp.json"
    assert path.exists(), "no kitcmp result: did `make kitcmp` run?"
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cmp4_faster_than_kit_mapping(corner):
    r = kitcmp()
    ours, kit = r[corner]["ours"], r[corner]["kit"]
    assert r["kit_map"], "yosys + abc mapped nothing"
    assert len(ours["arcs"]) == len(kit["arcs"]) > 0
    assert ours["worst_delay_ps"] < kit["worst_delay_ps"], (ours["worst_arc"], kit["worst_arc"])


def test_cmp4_area():
    r = kitcmp()
    assert r["ours_area_um2"] == CMP4.area
    unmet.judge("cmp4_1-area", met=CMP4.area <= AREA_TARGET, measured=f"{CMP4.area} um2",
                value=CMP4.area, tol=0.005)


def test_cmp4_rise_fall_balanced():
    """Every input-to-output arc at tt, 5 fF, 50 ps: rise/fall of delay and of transition in
    RATIO_BAND (issue 4), from the kit comparison bench's worst sample per arc."""
    ratios = kitcmp()["tt"]["ours"]["ratios"]
    assert len(ratios) == len(CMP4.inputs) * len(CMP4.outputs), sorted(ratios)
    lo, hi = RATIO_BAND
    off = {arc: (v["delay_rise_over_fall"], v["transition_rise_over_fall"]) for arc, v in ratios.items()
           if not all(lo <= v[k] <= hi for k in ("delay_rise_over_fall", "transition_rise_over_fall"))}
    worst = max(max(x, 1 / x) for v in ratios.values()
                for x in (v["delay_rise_over_fall"], v["transition_rise_over_fall"]))
    unmet.judge("cmp4_1-balance", met=not off, measured=f"{len(off)} of {len(ratios)} arcs off band",
                count=len(off), value=round(worst, 2), tol=0.02)
