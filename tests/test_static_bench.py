"""The static bench's current on stand-ins drawing known currents from each rail in each held state."""

import pytest

from teal_shift.errors import InputError

from benches import deck_with_standin
from conftest import ngspice


def static(tmp_path, **currents):
    return ngspice(deck_with_standin("static", **{name: f"{value}n" for name, value in currents.items()}), tmp_path)


@pytest.mark.parametrize("currents", [
    {"high_when_low": 3, "low_when_low": 2, "high_when_high": 1, "low_when_high": 6.5},
    {"high_when_low": 5, "low_when_low": 4, "high_when_high": 1, "low_when_high": 0.5},
])
def test_current_is_the_larger_held_state(tmp_path, currents):
    figures = static(tmp_path, **currents)
    low = currents["high_when_low"] + currents["low_when_low"]
    high = currents["high_when_high"] + currents["low_when_high"]
    assert figures["current_low"] * 1e9 == pytest.approx(low, rel=0.01)
    assert figures["current_high"] * 1e9 == pytest.approx(high, rel=0.01)
    assert figures["current_na"] == pytest.approx(max(low, high), rel=0.01)


@pytest.mark.parametrize("currents, over", [
    ({"high_when_high": 6, "low_when_high": 4.1}, True),
    ({"high_when_low": 4.1, "low_when_low": 6}, True),
    ({"high_when_high": 6, "low_when_high": 3.9}, False),
])
def test_current_either_side_of_the_limit(tmp_path, currents, over):
    assert (static(tmp_path, **currents)["current_na"] > 10) == over


def test_driver_and_load_are_not_counted(tmp_path):
    assert abs(static(tmp_path)["current_na"]) < 0.01


def test_garbled_deck_fails(tmp_path):
    text = deck_with_standin("static").replace("AVG i(Vlow)", "AVG i(Vnone)")
    with pytest.raises(InputError):
        ngspice(text, tmp_path)
