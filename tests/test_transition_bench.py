"""The transition bench's delay and energy on stand-ins with known, unequal edges."""

import re

import pytest

from teal_shift.errors import InputError

from benches import deck_with_standin
from conftest import built, ngspice

PERIOD = 10e-6
VDD, VDDL = 1.2, 0.4


def transition(tmp_path, **standin):
    return ngspice(deck_with_standin("transition", period="10u", **standin), tmp_path)


@pytest.mark.parametrize("rise, fall", [(100, 200), (200, 100)])
def test_delay_is_the_slower_edge(tmp_path, rise, fall):
    figures = transition(tmp_path, rise=f"{rise}n", fall=f"{fall}n")
    assert figures["delay_rise"] * 1e9 == pytest.approx(rise, abs=0.5)
    assert figures["delay_fall"] * 1e9 == pytest.approx(fall, abs=0.5)
    assert figures["delay_ns"] == pytest.approx(max(rise, fall), abs=0.5)


@pytest.mark.parametrize("rise, fall, over", [("499n", "10n", False), ("501n", "10n", True), ("10n", "501n", True)])
def test_delay_either_side_of_the_limit(tmp_path, rise, fall, over):
    assert (transition(tmp_path, rise=rise, fall=fall)["delay_ns"] > 500) == over


@pytest.mark.parametrize("standin", [{"stuck": 1}, {"invert": 1}, {"rise": "6u"}, {"fall": "6u"}])
def test_a_lost_edge_reads_past_the_half_period(tmp_path, standin):
    assert transition(tmp_path, **standin)["delay_ns"] > PERIOD / 2 * 1e9


# Charging a capacitor from a rail through a resistor draws C V^2 from it, whatever the resistor. The load
# inverter adds a few fJ, which the capacitors are chosen large enough to bury within the 5 % band.
@pytest.mark.parametrize("rise_cap, fall_cap, low_cap", [(500e-15, 250e-15, 500e-15), (250e-15, 900e-15, 0)])
def test_energy_against_c_v_squared(tmp_path, rise_cap, fall_cap, low_cap):
    figures = transition(tmp_path, rise_cap=rise_cap, fall_cap=fall_cap, low_cap=low_cap)
    rise = (rise_cap * VDD ** 2 + low_cap * VDDL ** 2) * 1e15
    fall = fall_cap * VDD ** 2 * 1e15
    assert figures["energy_rise"] * 1e15 == pytest.approx(rise, rel=0.05)
    assert figures["energy_fall"] * 1e15 == pytest.approx(fall, rel=0.05)
    assert figures["energy_fj"] == pytest.approx(max(rise, fall), rel=0.05)


def test_garbled_deck_fails(tmp_path):
    text = deck_with_standin("transition", period="10u").replace("INTEG v(OUT_HIGH)", "INTEG v(OUT_HIGH", 1)
    with pytest.raises(InputError):
        ngspice(text, tmp_path)


def test_missing_node_fails(tmp_path):
    text = deck_with_standin("transition", period="10u").replace("FIND v(OUT)", "FIND v(NOWHERE)")
    with pytest.raises(InputError):
        ngspice(text, tmp_path)


def test_rival_bench_is_the_transition_bench():
    """The rival's figures are only comparable if its bench measures as the core's does, so the two decks
    may differ only in the block they hold."""

    def bench(name, cell):
        text = built(f"build/benches/{name}.spice").read_text()
        text = re.sub(rf"(?ims)^\.subckt {cell}\b.*?^\.ends\b[^\n]*\n", "", text)
        lines = [line for line in text.splitlines() if not line.startswith("*")]
        assert any(line.startswith("xdut ") and line.endswith(f" {cell}") for line in lines)
        return [line.removesuffix(f" {cell}") for line in lines]

    assert bench("rival_transition", "cross_coupled") == bench("transition", "level_shifter")
