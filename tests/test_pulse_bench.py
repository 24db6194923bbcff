"""The pulse bench on stand-ins with known, unequal edges."""

import re

import pytest

from teal_shift.errors import InputError

from benches import deck_with_standin
from conftest import ngspice

# At VDDL 1.2 V the rated driver adds well under 0.5 ns to a pulse, so its width at IN is the set width.
DRIVEN = "vddl=1.2"


def pulse_deck(width, **standin):
    text = deck_with_standin("pulse", **standin)
    text, found = re.subn(r"(?m)^(\.param .*)\bvddl=\S+ (.*)\bwidth=\S+", rf"\1{DRIVEN} \2width={width}", text)
    assert found == 1, "the pulse bench has no .param line with vddl and width"
    return text


def pulse(tmp_path, width, **standin):
    return ngspice(pulse_deck(width, **standin), tmp_path)


def test_width_at_in_is_the_set_width(tmp_path):
    figures = pulse(tmp_path, "150n", rise="100n", fall="50n")
    assert figures["high_in_ns"] == pytest.approx(150, abs=0.5)
    assert figures["low_in_ns"] == pytest.approx(150, abs=0.5)


# The stand-in's state moves at a constant rate, so a high pulse reaches OUT only if it is longer than the rise
# delay, and a low pulse only if it is longer than the fall delay.
@pytest.mark.parametrize("width, high, low", [("45n", 0, 0), ("55n", 0, 1), ("95n", 0, 1), ("105n", 1, 1)])
def test_passed_either_side_of_each_delay(tmp_path, width, high, low):
    figures = pulse(tmp_path, width, rise="100n", fall="50n")
    assert (figures["high_passed"], figures["low_passed"]) == (high, low)
    assert figures["high_returned"] == figures["low_returned"] == 1


# A high pulse of width w carries the stand-in's state to min(1, w / (2 rise)) and back at 0.5 / fall, so OUT
# stays past mid-swing for w - rise + (2 peak - 1) fall, and a low pulse the same with the edges swapped.
def time_past(width, first, second):
    peak = min(1, width / (2 * first))
    return width - first + (2 * peak - 1) * second


@pytest.mark.parametrize("rise, fall", [(100, 50), (50, 100)])
def test_time_past_mid_swing_by_hand(tmp_path, rise, fall):
    figures = pulse(tmp_path, "150n", rise=f"{rise}n", fall=f"{fall}n")
    assert figures["high_out_ns"] == pytest.approx(time_past(150, rise, fall), abs=2)
    assert figures["low_out_ns"] == pytest.approx(time_past(150, fall, rise), abs=2)


def test_lost_pulse_reads_no_time(tmp_path):
    figures = pulse(tmp_path, "45n", rise="100n", fall="50n")
    assert figures["high_out_ns"] == pytest.approx(0, abs=0.01)
    assert figures["low_out_ns"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("standin, high_returned, low_returned", [({"stuck": 1}, 1, 0), ({"invert": 1}, 0, 0)])
def test_wrong_rail_after_the_pulse(tmp_path, standin, high_returned, low_returned):
    figures = pulse(tmp_path, "150n", **standin)
    assert (figures["high_returned"], figures["low_returned"]) == (high_returned, low_returned)


def test_garbled_deck_fails(tmp_path):
    text = pulse_deck("150n").replace("INTEG v(OUT_HIGH)", "INTEG v(OUT_HIGH", 1)
    with pytest.raises(InputError):
        ngspice(text, tmp_path)


def test_missing_node_fails(tmp_path):
    text = pulse_deck("150n").replace("MAX v(OUT)", "MAX v(NOWHERE)")
    with pytest.raises(InputError):
        ngspice(text, tmp_path)
