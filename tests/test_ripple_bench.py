"""The ripple bench on stand-ins whose held OUT follows its rail, sits off it, or leaves its half of the swing."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from teal_shift import crossing
from teal_shift.crossing import Point
from teal_shift.errors import InputError

from benches import deck_with_standin, extracted_deck
from conftest import ROOT, ngspice

TOP = 1.26


def ripple(tmp_path, **standin):
    return ngspice(deck_with_standin("ripple", **standin), tmp_path)


def test_outputs_on_their_rails(tmp_path):
    figures = ripple(tmp_path)
    assert figures["spurious"] == 0
    assert figures["rail_pct"] < 0.01


# The offset is a fraction of VDDH, so it is largest at the top of the ripple, 1.26 V, and is read in
# percent of 1.2 V: an offset of 0.096 gives 100 * 0.096 * 1.26 / 1.2 = 10.08 %.
@pytest.mark.parametrize("standin, offset", [
    ({"high_level": 0.904, "low_level": 0.05}, 0.096),
    ({"high_level": 0.95, "low_level": 0.096}, 0.096),
    ({"high_level": 0.906, "low_level": 0.05}, 0.094),
    ({"high_level": 0.95, "low_level": 0.094}, 0.094),
])
def test_rail_distance_against_the_hand_figure(tmp_path, standin, offset):
    figures = ripple(tmp_path, **standin)
    hand = 100 * offset * TOP / 1.2
    assert figures["rail_pct"] == pytest.approx(hand, rel=0.01)
    assert (figures["rail_pct"] > 10) == (hand > 10)
    assert figures["spurious"] == 0


@pytest.mark.parametrize("standin", [{"flip_at": "1u"}, {"invert": 1}, {"high_level": 0.49}, {"low_level": 0.51}])
def test_output_that_leaves_its_half(tmp_path, standin):
    assert ripple(tmp_path, **standin)["spurious"] == 1


def test_missing_node_fails(tmp_path):
    text = deck_with_standin("ripple").replace("MAX v(GAP_HIGH)", "MAX v(NOWHERE)")
    with pytest.raises(InputError):
        ngspice(text, tmp_path)


# Review finding B2: the bench's 5 ns step against a 0.1 ns one, on the extracted block at ss
def test_figures_hold_at_a_finer_step(tmp_path):
    point = Point("ripple", "ss", 27, {"vddl": 0.35})
    simulator_options = crossing.options(ROOT / "signoff/level_shifter.toml")
    decks = {"bench": extracted_deck("ripple", point, simulator_options),
             "finer": extracted_deck("ripple", point, simulator_options, ".tran 1n 2u 0 0.1n")}
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(decks, pool.map(lambda name: ngspice(decks[name], tmp_path / name), decks)))
    assert runs["bench"]["spurious"] == runs["finer"]["spurious"] == 0
    assert runs["bench"]["rail_pct"] == pytest.approx(runs["finer"]["rail_pct"], rel=0.01)
