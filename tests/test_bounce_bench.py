"""The bounce bench on stand-ins whose held OUT sits on its rail, off it, or leaves its half of the swing."""

import pytest

from teal_shift.errors import InputError

from benches import deck_with_standin
from conftest import ngspice


def bounce(tmp_path, **standin):
    return ngspice(deck_with_standin("bounce", **standin), tmp_path)


def test_output_on_its_rail(tmp_path):
    figures = bounce(tmp_path)
    assert figures["spurious"] == 0
    assert figures["rail_pct"] < 0.01


# VDDH is steady here, so an offset of a fraction of VDDH is that fraction in percent of 1.2 V.
@pytest.mark.parametrize("standin, hand", [
    ({"high_level": 0.899, "low_level": 0.05}, 10.1),
    ({"high_level": 0.95, "low_level": 0.101}, 10.1),
    ({"high_level": 0.901, "low_level": 0.05}, 9.9),
    ({"high_level": 0.95, "low_level": 0.099}, 9.9),
])
def test_rail_distance_against_the_hand_figure(tmp_path, standin, hand):
    figures = bounce(tmp_path, **standin)
    assert figures["rail_pct"] == pytest.approx(hand, rel=0.01)
    assert figures["spurious"] == 0


@pytest.mark.parametrize("standin", [{"flip_at": "10u"}, {"flip_at": "25u"}, {"invert": 1}])
def test_output_that_leaves_its_half(tmp_path, standin):
    assert bounce(tmp_path, **standin)["spurious"] == 1


def test_garbled_deck_fails(tmp_path):
    text = deck_with_standin("bounce").replace("MIN v(OUT) FROM=20u", "MIN v(OUT FROM=20u")
    with pytest.raises(InputError):
        ngspice(text, tmp_path)
