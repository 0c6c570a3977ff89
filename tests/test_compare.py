"""The DNUL-vs-dlxtp_1 bench measured every quantity for both cells at tt and ss (make compare).
The numbers themselves are reported in reports/dnul.md, not asserted against targets."""
import json

import pytest

from pilar.signoff.compare import CORNERS, KIT, OURS
from pilar.signoff.tools import BUILD


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", [OURS, KIT])
def test_every_quantity_measured(cell, corner):
    path = BUILD / "signoff" / "compare.json"
    assert path.exists(), "no comparison: did `make compare` run?"
    r = json.loads(path.read_text())[corner][cell]
    missing = [k for k, v in r.items() if v is None]
    assert not missing, f"{cell} {corner}: not measured: {missing}"
    for k in ("d_to_q_rise_ps", "d_to_q_fall_ps", "gate_to_q_rise_ps", "gate_to_q_fall_ps",
              "energy_per_write_fJ", "leakage_pA"):
        assert r[k] > 0, f"{cell} {corner}: {k} = {r[k]}"
