"""pilar__cmp4_1 beside the yosys + abc mapping of its function onto sky130_fd_sc_hd, in one
extracted bench (make kitcmp, reports/cmp4.md): the issue's target is faster than the kit."""
import json

import pytest

from pilar.signoff.tools import BUILD


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cmp4_faster_than_kit_mapping(corner):
    path = BUILD / "signoff" / "kitcmp.json"
    assert path.exists(), "no kitcmp result: did `make kitcmp` run?"
    r = json.loads(path.read_text())
    ours, kit = r[corner]["ours"], r[corner]["kit"]
    assert r["kit_map"], "yosys + abc mapped nothing"
    assert len(ours["arcs"]) == len(kit["arcs"]) > 0
    assert ours["worst_delay_ps"] < kit["worst_delay_ps"], (ours["worst_arc"], kit["worst_arc"])
