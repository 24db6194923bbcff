"""The collapse bench flags a held output that leaves its half of the swing while VDDL is off."""

import pytest

from benches import deck_with_standin
from conftest import ngspice


@pytest.mark.parametrize("standin, spurious", [
    ({"hold": 1}, 0),
    ({"hold": 0}, 1),
    ({"hold": 1, "low_level": 0.49}, 0),
    ({"hold": 1, "low_level": 0.51}, 1),
    ({"hold": 1, "high_level": 0.51}, 0),
    ({"hold": 1, "high_level": 0.49}, 1),
    ({"hold": 1, "invert": 1}, 1),
])
def test_spurious(tmp_path, standin, spurious):
    figures = ngspice(deck_with_standin("collapse", **standin), tmp_path)
    assert figures["spurious"] == spurious
