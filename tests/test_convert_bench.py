"""The convert bench counts wrong half-periods on stand-ins whose output level is set just inside or outside 10 %."""

import pytest

from benches import deck_with_standin
from conftest import ngspice


@pytest.mark.parametrize("standin, wrong", [
    ({}, 0),
    ({"high_level": 0.91}, 0),
    ({"high_level": 0.89}, 2),
    ({"low_level": 0.09}, 0),
    ({"low_level": 0.11}, 2),
    ({"stuck": 1}, 2),
    ({"invert": 1}, 4),
])
def test_wrong_edges(tmp_path, standin, wrong):
    figures = ngspice(deck_with_standin("convert", **standin), tmp_path)
    assert figures["wrong_edges"] == wrong


def test_sampled_at_the_end_of_each_half_period(tmp_path):
    figures = ngspice(deck_with_standin("convert"), tmp_path)
    assert [round(figures[f"out{k}"], 3) for k in range(1, 5)] == [1.2, 0.0, 1.2, 0.0]
