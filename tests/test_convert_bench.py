"""The convert bench counts wrong half-periods on stand-ins whose output level is set just inside or outside 10 %."""

import re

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


# The project's row converts_0v15_own: VDDL 0.15 V and 1 kHz, the stand-in's lowest VDDL just below or just
# above 0.15 V, and its high level just inside or just outside the 10 % band.
@pytest.mark.parametrize("standin, wrong", [
    ({"min_vddl": 0.149}, 0),
    ({"min_vddl": 0.151}, 2),
    ({"high_level": 0.91}, 0),
    ({"high_level": 0.89}, 2),
])
def test_the_0v15_row_either_side_of_its_limit(tmp_path, standin, wrong):
    text = deck_with_standin("convert", period="1m", **standin)
    text, found = re.subn(r"(?m)^(\.param .*)\bvddl=\S+", r"\g<1>vddl=0.15", text)
    assert found == 1
    assert ngspice(text, tmp_path)["wrong_edges"] == wrong
