"""Card fits: how they settle, the noise rules, the written digits, and cards rebuilt from their sweeps."""

import math

import numpy as np
import pytest
from scipy import optimize

from teal_shift import cards, characterise
from teal_shift.errors import InputError

from conftest import TRUTH, built, kit_root, made_up_sweeps

VDDH, VDS_LOW = characterise.VDDH, characterise.VDS_LOW
CORNERS = [(process, temperature) for process, temperatures in characterise.PROCESSES.items() for temperature in temperatures]
# PSP's saved figures that are currents, scaled with the drain currents
CURRENT_FIGURES = ("ids", "ijd", "igs", "igd")


def sweeps_of(process, temperature):
    return built(f"build/characterise/{process}/{characterise.sweep_name(temperature, VDDH)}").parent


def scaled(columns, factor):
    return {name: [value * factor for value in values]
            if name.startswith("i(") or name.rsplit("[", 1)[-1].rstrip("]") in CURRENT_FIGURES else values
            for name, values in columns.items()}


# rebuilds

@pytest.mark.parametrize("process, temperature", CORNERS)
def test_card_rebuilds_from_scaled_sweeps(process, temperature, monkeypatch):
    """Every current of the sweeps scaled by 1 + 1e-12 moves the fitted terms, but not the written card."""
    folder = sweeps_of(process, temperature)
    plain = characterise.fit_corner(folder, process, temperature, kit_root())
    reader = characterise.read_sweep
    monkeypatch.setattr(characterise, "read_sweep", lambda path, kit_folder: scaled(reader(path, kit_folder), 1 + 1e-12))
    moved = characterise.fit_corner(folder, process, temperature, kit_root())
    assert moved != plain
    assert characterise.text(moved) == characterise.text(plain)


@pytest.mark.parametrize("process, temperature", CORNERS)
def test_card_refits_from_a_second_start(process, temperature):
    folder = sweeps_of(process, temperature)
    first, second = (characterise.fit_corner(folder, process, temperature, kit_root(), start) for start in characterise.STARTS)
    assert characterise.STARTS[0] != characterise.STARTS[1]
    assert characterise.text(second) == characterise.text(first)


# noise rules

def made_up_points(truth):
    gates = [round(truth["vth"] - 0.1 + 0.05 * i, 6) for i in range(20) if truth["vth"] - 0.1 + 0.05 * i <= VDDH + 1e-9]
    return {vds: [(vgs, cards.channel_current(truth, vgs, vds, 27, VDDH, VDS_LOW)) for vgs in gates] for vds in (VDDH, VDS_LOW)}


@pytest.mark.parametrize("chord, neutral", [(0.99e-3, True), (1.01e-3, False)])
def test_knee_of_a_chord_under_a_millivolt_is_a_straight_line(chord, neutral):
    dibl = chord / (VDDH - VDS_LOW)
    entry = {"dibl": dibl, "knee": 0.3, "dibl_body": 0.0}
    rises = {vds: cards.dibl_shift(entry, vds, VDS_LOW, VDDH) for vds in characterise.VDS_MIDDLE}
    knee = characterise.fit_knee(dibl, rises)
    if neutral:
        assert knee == characterise.KNEE_RANGE[1]
    else:
        assert knee == pytest.approx(0.3, rel=1e-8)


@pytest.mark.parametrize("chord, neutral", [(0.95e-3, True), (0.97e-3, False)])
def test_dibl_growth_of_a_chord_under_a_millivolt_is_zero(chord, neutral):
    """The fit reads these chords about 5 % high, just under and just over the rule."""
    truth = TRUTH | {"dibl": chord / (VDDH - VDS_LOW)}
    squares = 0.6 / 0.13
    gate, currents, figures = made_up_sweeps(truth, squares)
    fitted = characterise.fit_current(gate, currents, figures, squares, 0.6e-6, 27)
    read = fitted["dibl"] * (VDDH - VDS_LOW)
    assert read == pytest.approx(characterise.DIBL_NOISE, rel=0.02) and (read < characterise.DIBL_NOISE) == neutral
    if neutral:
        assert fitted["dibl_body"] == 0.0 and fitted["knee"] == characterise.KNEE_RANGE[1]
    else:
        assert fitted["dibl_body"] == pytest.approx(truth["dibl_body"], rel=0.1)
        assert fitted["knee"] < characterise.KNEE_RANGE[1]


@pytest.mark.parametrize("term", ["mobility", "saturation"])
@pytest.mark.parametrize("share, neutral", [(0.8, True), (1.25, False)])
def test_strong_term_under_the_noise_rule_is_zero(term, share, neutral):
    """The term is set to move ln Id by `share` of the rule at most, and fitted back from currents drawn
    from the model."""
    probe = TRUTH | {term: 1e-3}
    points = made_up_points(probe)
    gates = {vds: [vgs for vgs, _ in pairs] for vds, pairs in points.items()}
    value = share * characterise.STRONG_NOISE * 1e-3 / characterise.strong_effect(probe, term, gates, 27)
    truth = TRUTH | {term: value}
    assert characterise.strong_effect(truth, term, gates, 27) == pytest.approx(share * characterise.STRONG_NOISE, rel=0.01)
    fitted = characterise.fit_strong(truth, made_up_points(truth), 27)
    if neutral:
        assert fitted[term] == 0.0
    else:
        assert fitted[term] == pytest.approx(value, rel=1e-4)
    assert fitted["ispec"] == pytest.approx(truth["ispec"], rel=1e-4)


def test_negative_strong_term_is_zero():
    """A saturation term that would fit below zero stays on its bound, and the others are fitted with it there."""
    truth = TRUTH | {"saturation": -0.05}
    fitted = characterise.fit_strong(TRUTH, made_up_points(truth), 27)
    assert fitted["saturation"] == 0.0 and fitted["mobility"] > 0


# derivatives the fits use, against scipy's finite differences

def test_strong_derivatives():
    """The fit's ln Id and its derivatives against the card's own current."""
    entry = TRUTH | {"mobility": 0.3, "saturation": 0.1}
    gates = {vds: [vgs for vgs, _ in pairs] for vds, pairs in made_up_points(entry).items()}

    def card(x):
        trial = entry | {"ispec": entry["i0"] * math.exp(x[0]), "mobility": x[1], "saturation": x[2]}
        return np.log([cards.channel_current(trial, vgs, vds, 27, VDDH, VDS_LOW) for vds, values in gates.items() for vgs in values])

    x = np.array([math.log(entry["ispec"] / entry["i0"]), 0.3, 0.1])
    values, rows = characterise.strong_terms(entry, gates, 27)
    assert np.allclose(values, card(x), rtol=1e-12)
    assert np.allclose(rows, optimize.approx_fprime(x, card, 1e-7), rtol=1e-5, atol=1e-7)


@pytest.mark.parametrize("knee", [0.05, 0.9, 200.0])
def test_knee_derivative(knee):
    numeric = optimize.approx_fprime(np.array([math.log(knee)]),
                                     lambda x: characterise.knee_shifts(0.04, characterise.VDS_MIDDLE, math.exp(x[0]))[0], 1e-7)
    analytic = characterise.knee_shifts(0.04, characterise.VDS_MIDDLE, knee)[1]
    assert np.allclose(analytic, numeric, rtol=1e-5, atol=1e-12)


def test_body_derivatives():
    numeric = optimize.approx_fprime(np.array([0.22, math.log(0.8)]),
                                     lambda x: characterise.body_shifts(characterise.BODY_BIAS, x[0], math.exp(x[1]))[0], 1e-8)
    assert np.allclose(characterise.body_shifts(characterise.BODY_BIAS, 0.22, 0.8)[1], numeric, rtol=1e-5, atol=1e-12)


# settling

# DIBL and threshold rises of the ff85 nMOS 1/0.3 um, where least squares alone stops 6e-10 short
RISES = (0.019436553245400258, {0.2: 0.018071564998578194, 0.65: 0.007402993841600689})


def test_knee_settles_where_the_gradient_vanishes():
    dibl, rises = RISES
    knee = characterise.fit_knee(dibl, rises)
    shifts, slope = characterise.knee_shifts(dibl, list(rises), knee)
    gradient = float(slope[:, 0] @ (shifts - np.array(list(rises.values()))))
    assert abs(gradient) < 1e-16
    assert characterise.fit_knee(dibl, rises, characterise.STARTS[1]["knee"]) == pytest.approx(knee, rel=1e-10)


def test_fit_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(characterise, "REFITS", 1)
    with pytest.raises(InputError, match="the DIBL knee did not settle"):
        characterise.fit_knee(*RISES)


def test_fit_of_a_garbled_figure_fails():
    dibl, rises = RISES
    with pytest.raises(InputError, match="the DIBL knee"):
        characterise.fit_knee(dibl, rises | {0.2: math.nan})


# written digits

@pytest.mark.parametrize("value, written", [
    (2.2497499999999725e-08, 2.2498e-08),  # an exact decimal tie leaning down in binary
    (2.2497500000021937e-08, 2.2498e-08),  # the same tie leaning up
    (6.334249999999931e-09, 6.3342e-09),  # a tie that goes to the even digit below
    (6.334250000006662e-09, 6.3342e-09),
    (6.33425001e-09, 6.3343e-09),  # just past the tie in the ninth digit
    (6.33424999e-09, 6.3342e-09),
    (-5.0503e-04, -5.0503e-04),
    (1000.0, 1000.0),
])
def test_written_digits(value, written):
    assert characterise.rounded(value) == written
    assert characterise.rounded([value, {"a": value}]) == [written, {"a": written}]
