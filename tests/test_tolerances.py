"""The transition bench at the sign-off's simulator options against a run at tighter tolerances and a 0.5 ns step,
on the extracted block at ss and VDDL 0.4 V."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from teal_shift import crossing
from teal_shift.crossing import Point

from benches import extracted_deck
from conftest import ROOT, ngspice

POINT = Point("transition", "ss", 27, {"vddl": 0.4})
REFERENCE = "method=gear maxord=2 reltol=1e-7 abstol=1e-16 trtol=1"
FINE_STEP = ".tran 0.5n {period/10+2*period} 0 0.5n"
AGREEMENT = 0.01
FIGURES = ("delay_rise", "delay_fall", "energy_rise", "energy_fall")
EXAMPLE = {"delay_rise": 1.08e-7, "delay_fall": 1.41e-7, "energy_rise": 6.28e-14, "energy_fall": 4.27e-14}


def disagreements(figures, reference, agreement=AGREEMENT):
    """Names of the figures that differ from the reference by more than the agreement, or are missing from either."""
    return [name for name in FIGURES
            if name not in figures or name not in reference
            or abs(figures[name] - reference[name]) > agreement * abs(reference[name])]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tolerances")
    decks = {"sign-off": extracted_deck("transition", POINT, crossing.options(ROOT / "signoff/level_shifter.toml")),
             "reference": extracted_deck("transition", POINT, REFERENCE, FINE_STEP),
             "defaults": extracted_deck("transition", POINT, "")}
    with ThreadPoolExecutor(3) as pool:
        return dict(zip(decks, pool.map(lambda name: ngspice(decks[name], folder / name), decks)))


def test_sign_off_options_hold_delay_and_energy(runs):
    for name in ("sign-off", "reference"):
        assert 0 < runs[name]["delay_ns"] < 500
        assert runs[name]["energy_rise"] > 0 and runs[name]["energy_fall"] > 0
    assert disagreements(runs["sign-off"], runs["reference"]) == []


# Review finding B3: at ngspice's default tolerances the energy is well off the reference, so this
# comparison can fail. On the design with the leakers the falling edge's energy came within 2 % at the
# defaults, a listed miss, which the test holds as it is until the list changes.
DEFAULT_MISSES = {"energy_fall"}


@pytest.mark.parametrize("figure", ["energy_rise", "energy_fall"])
def test_default_options_miss_the_energy(runs, figure):
    off = figure in disagreements(runs["defaults"], runs["reference"], 0.02)
    assert off != (figure in DEFAULT_MISSES)


@pytest.mark.parametrize("scale, off", [(1.0099, []), (1.0101, list(FIGURES)), (0.9899, list(FIGURES))])
def test_agreement_just_inside_and_past_one_percent(scale, off):
    assert disagreements({name: value * scale for name, value in EXAMPLE.items()}, EXAMPLE) == off


def test_one_figure_off_in_either_run():
    assert disagreements(EXAMPLE | {"energy_fall": 4.4e-14}, EXAMPLE) == ["energy_fall"]
    assert disagreements(EXAMPLE, EXAMPLE | {"energy_fall": 4.4e-14}) == ["energy_fall"]


def test_a_missing_figure_disagrees():
    partial = {name: value for name, value in EXAMPLE.items() if name != "delay_rise"}
    assert disagreements(partial, EXAMPLE) == ["delay_rise"]
    assert disagreements(EXAMPLE, partial) == ["delay_rise"]
