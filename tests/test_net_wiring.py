import sys

import pytest

from spice_cases import CASES, ROOT

sys.path.insert(0, str(ROOT / "doc" / "studies"))
from net_wiring import wiring  # noqa: E402


def test_pieces_are_summed_and_a_coupling_counts_on_both_nets():
    per_net, total = wiring((CASES / "wiring_pieces.spice").read_text())
    assert per_net["vop"] == pytest.approx(3.85e-15)
    assert per_net["vom"] == pytest.approx(0.25e-15)
    assert per_net["vss"] == pytest.approx(3.5e-15)
    assert total == pytest.approx(3.85e-15)


def test_a_garbled_value_is_refused():
    with pytest.raises(ValueError):
        wiring((CASES / "wiring_garbled.spice").read_text())
