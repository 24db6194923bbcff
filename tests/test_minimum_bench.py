"""The minimum bench's bisection on stand-ins that convert only above a known VDDL."""

import pytest

from teal_shift.errors import InputError

from benches import deck_with_standin
from conftest import ngspice

STEP = 5


@pytest.mark.parametrize("threshold", [0.3, 0.8123])
def test_bisection_lands_within_one_step(tmp_path, threshold):
    figures = ngspice(deck_with_standin("minimum", min_vddl=threshold), tmp_path)
    assert threshold * 1e3 <= figures["vddl_min_mv"] <= threshold * 1e3 + STEP
    assert figures["minimum_runs"] == 9


def test_no_conversion_reads_one_step_past_the_top(tmp_path):
    assert ngspice(deck_with_standin("minimum", stuck=1), tmp_path)["vddl_min_mv"] == 1200 + STEP


def test_garbled_deck_fails(tmp_path):
    text = deck_with_standin("minimum").replace("FIND v(out) AT=$&first", "FIND v(nowhere) AT=$&first")
    with pytest.raises(InputError):
        ngspice(text, tmp_path)
