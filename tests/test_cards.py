"""Device cards read back, evaluated and compared, without simulation."""

import json
import math

import pytest

from teal_shift import cards, characterise
from teal_shift.errors import InputError

from conftest import ROOT, kit_root

DEVICES = ROOT / "data/devices"


def card(corner):
    return cards.load(DEVICES / f"{corner}.json")


def made_up(entry_fields, temperature=27.0):
    """A card with one nMOS entry of the given fields and no capacitance, for hand calculations."""
    entry = {"vth": 0.4, "n": 1.4, "i0": 1e-7, "dibl": 0.0, "ispec": 1e-6, "mobility": 0.0, "saturation": 0.0,
             "floor_low": 0.0, "floor_high": 0.0} | entry_fields
    return cards.Card(corner="made-up", process="tt", temperature=temperature, vds_low=0.05, vddh=1.2,
                      devices={"nmos": {"lengths": {"0.13": {"0.15": entry}}, "junction": {"area": [0, 0], "perimeter": [0, 0]}}})


# current model against hand calculation

def test_weak_inversion_limit_is_the_thesis_exponential():
    """Equation 3.1 of the thesis, 10 n VT below Vth at Vds of VDDH: Id = I0 W/L exp(-10)."""
    model = made_up({})
    vt = cards.thermal_voltage(27)
    vgs = 0.4 - 10 * 1.4 * vt
    expected = 1e-7 * (0.15 / 0.13) * math.exp(-10)
    assert model.current("nmos", 0.13, 0.15, vgs, 1.2) == pytest.approx(expected, rel=2e-3)


def test_dibl_moves_the_exponential_by_its_voltage():
    """With DIBL 0.05 V/V, lowering Vds by 1 V costs exp(0.05 / (n VT)) in weak inversion."""
    vt = cards.thermal_voltage(27)
    model = made_up({"dibl": 0.05})
    vgs = 0.4 - 10 * 1.4 * vt
    ratio = model.current("nmos", 0.13, 0.15, vgs, 1.2) / model.current("nmos", 0.13, 0.15, vgs, 0.2)
    assert ratio == pytest.approx(math.exp(0.05 / (1.4 * vt)), rel=3e-3)


def test_strong_inversion_is_square_law():
    """Without the strong-inversion terms, 0.6 V above the EKV threshold in saturation the current is
    Ispec W/L (q^2 + q) with 2q + ln q = 0.6 / (n VT), close to the square law (Vgs - VT0)^2 / (2 n VT)^2."""
    vt = cards.thermal_voltage(27)
    model = made_up({"i0": 1e-6})
    q = cards.charge(0.6 / (1.4 * vt))
    assert 2 * q + math.log(q) == pytest.approx(0.6 / (1.4 * vt))
    current = model.current("nmos", 0.13, 0.15, 1.0, 1.2)
    assert current == pytest.approx(1e-6 * (0.15 / 0.13) * (q * q + q), rel=1e-6)
    square_law = 1e-6 * (0.15 / 0.13) * (0.6 / (2 * 1.4 * vt)) ** 2
    assert 0.8 < current / square_law < 1.0


def test_floor_adds_per_width():
    model = made_up({"floor_low": 2e-6, "floor_high": 4e-6, "vth": 2.0})
    assert model.current("nmos", 0.13, 0.15, 0.0, 1.2, fingers=8) == pytest.approx(4e-6 * 1.2e-6, rel=1e-3)
    assert model.current("nmos", 0.13, 0.15, 0.0, 0.625, fingers=8) == pytest.approx(3e-6 * 1.2e-6, rel=1e-3)


# widths and lengths that were not characterised

@pytest.mark.parametrize("length, finger, message", [
    (0.13, 0.45, "finger width of 0.45 um"),
    (0.13, 0.075, "finger width of 0.075 um"),
    (0.2, 0.3, "not characterised at L = 0.2 um"),
])
def test_uncharacterised_sizes_fail(length, finger, message):
    with pytest.raises(InputError, match=message):
        card("tt27").current("nmos", length, finger, 0.35, 1.2)


@pytest.mark.parametrize("corner", ["tt27", "ss27", "ff27", "ss-40", "ff85"])
def test_cards_hold_the_rated_cell(corner):
    """Each card holds the kit inverter's two devices beside the grid, each width for its own type only."""
    model = card(corner)
    for kind, length, finger in characterise.rated_devices(kit_root()):
        assert (kind, length, finger) not in characterise.grid()
        assert model.current(kind, length, finger, 0.35, 1.2) > 0
    with pytest.raises(InputError, match="finger width of 1.12 um"):
        model.entry("nmos", 0.13, 1.12)
    with pytest.raises(InputError, match="finger width of 0.74 um"):
        model.entry("pmos", 0.13, 0.74)


@pytest.mark.parametrize("corner", ["tt27", "ss27", "ff27", "ss-40", "ff85"])
def test_rated_cell_lies_between_its_neighbours(corner):
    """At Vgs 0.35 V the rated finger's current per width lies between those of the grid's fingers on either
    side of it, which a card entry filed under the wrong width would not."""
    model = card(corner)
    for kind, length, finger in characterise.rated_devices(kit_root()):
        below = max(value for value in characterise.FINGERS if value < finger)
        above = min(value for value in characterise.FINGERS if value > finger)
        per_width = [model.current(kind, length, value, 0.35, 1.2) / value for value in (below, finger, above)]
        assert per_width[0] < per_width[1] < per_width[2], (kind, per_width)


def test_unknown_type_fails():
    with pytest.raises(InputError, match="no device type"):
        card("tt27").current("nmos_hv", 0.13, 0.15, 0.35, 1.2)


# cards that can't be read

def test_missing_card(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        cards.load(tmp_path / "tt27.json")


def good_text():
    return (DEVICES / "tt27.json").read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text[: len(text) // 2], "can't be read"),
    (lambda text: text.replace('"process": "tt",', ""), "garbled"),
    (lambda text: text.replace('"n": ', '"n": "x", "former_n": ', 1), "garbled"),
    (lambda text: text.replace('"i0": ', '"i0": -1, "former_i0": ', 1), "garbled"),
    (lambda text: text.replace('"vgs": [0.0, ', '"vgs": [', 1), "garbled"),
    (lambda text: text.replace('"perimeter": [', '"perimeter": [1, ', 1), "garbled"),
])
def test_garbled_card_fails(tmp_path, change, message):
    path = tmp_path / "tt27.json"
    path.write_text(change(good_text()))
    with pytest.raises(InputError, match=message):
        cards.load(path)


def test_card_names_its_generator():
    for path in sorted(DEVICES.glob("*.json")):
        first = path.read_text().splitlines()[0]
        assert first.startswith('{"generator": "teal-shift characterise'), path
        json.loads(path.read_text())


# worst-case selection, fed in both orders

class Stand:
    def __init__(self, value):
        self.value = value


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_helpers_pick_least_and_greatest(order):
    values = {"low": Stand(1e-9), "high": Stand(3e-9)}
    corners = {name: values[name] for name in order}
    assert cards.slowest(corners, lambda stand: stand.value) == ("low", 1e-9)
    assert cards.leakiest(corners, lambda stand: stand.value) == ("high", 3e-9)


@pytest.mark.parametrize("names", [["tt27", "ss27", "ff27"], ["ff27", "tt27", "ss27"], ["ss27", "ff27", "tt27"]])
def test_helpers_on_the_cards(names):
    corners = cards.load_all(DEVICES, names)
    drive = lambda corner: corner.current("nmos", 0.13, 1.2, 0.35, 1.2)
    leak = lambda corner: corner.current("nmos", 0.13, 1.2, 0.0, 1.2)
    assert cards.slowest(corners, drive)[0] == "ss27"
    assert cards.leakiest(corners, leak)[0] == "ff27"


def test_helpers_need_a_corner():
    with pytest.raises(InputError, match="no corners"):
        cards.slowest({}, lambda corner: 0)


# agreement band

@pytest.mark.parametrize("pairs, inside", [
    ([(1.329, 1.0)], True),
    ([(1.0, 1.329)], True),
    ([(1.331, 1.0)], False),
    ([(1.0, 1.331)], False),
])
def test_band_edges(pairs, inside):
    assert (cards.worst_ratio(pairs)[0] <= cards.AGREEMENT) is inside


@pytest.mark.parametrize("pairs, index", [
    ([(1.2, 1.0), (1.0, 1.3)], 1),
    ([(1.0, 1.3), (1.2, 1.0)], 0),
])
def test_worst_ratio_picks_the_larger_factor(pairs, index):
    factor, found = cards.worst_ratio(pairs)
    assert found == index and factor == pytest.approx(1.3)


@pytest.mark.parametrize("pairs", [[], [(0.0, 1.0)], [(1.0, -1.0)], [(float("nan"), 1.0)]])
def test_worst_ratio_refuses_nothing_to_compare(pairs):
    with pytest.raises(InputError):
        cards.worst_ratio(pairs)
