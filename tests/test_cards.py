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


# A knee this far above VDDH makes DIBL a straight line within 1e-5 of the chord.
STRAIGHT = 1e6
GATE_BIAS = characterise.GATE_BIAS


def made_up(entry_fields, temperature=27.0):
    """A card with one nMOS entry of the given fields and no capacitance, for hand calculations. Unless the
    fields say otherwise, DIBL is a straight line and the slope factor the same at every Vds."""
    entry = {"vth": 0.4, "n": 1.4, "n_low": 1.4, "i0": 1e-7, "dibl": 0.0, "knee": STRAIGHT, "dibl_body": 0.0, "body": 0.2,
             "surface": 0.8, "depletion": 0.1, "ispec": 1e-6, "mobility": 0.0, "saturation": 0.0, "floor_low": 0.0,
             "floor_middle": [0.0, 0.0], "floor_high": 0.0, "junction_leakage": [0.0] * 6,
             "gate_current": [0.0] * len(GATE_BIAS)} | entry_fields
    return cards.Card(corner="made-up", process="tt", kit="ihp-sg13g2", temperature=temperature, vds_low=0.05, vddh=1.2,
                      devices={"nmos": {"lengths": {"0.13": {"0.15": entry}}, "junction": {"area": [0, 0], "perimeter": [0, 0]}}},
                      vds_middle=(0.2, 0.65), body_bias=(0.6, 1.2), gate_bias=GATE_BIAS)


# inversion charge

@pytest.mark.parametrize("x", [*(step / 2 for step in range(-80, 121)), 1000.0, 1e5])
def test_charge_solves_its_equation(x):
    q = cards.charge(x)
    assert 2 * q + math.log(q) == pytest.approx(x, rel=1e-14, abs=1e-12)


def test_charge_where_two_e_to_the_x_overflows():
    """Past x = 709, 2 e^x is no float, and q is about (x - ln(x / 2)) / 2."""
    with pytest.raises(OverflowError):
        2 * math.exp(1000.0)
    for x in (1000.0, 1e5):
        q = cards.charge(x)
        assert math.isfinite(q) and q == pytest.approx((x - math.log(x / 2)) / 2, rel=1e-4)


# current model against hand calculation

def test_weak_inversion_limit_is_the_thesis_exponential():
    """Equation 3.1 of the thesis, 10 n VT below Vth at Vds of VDDH: Id = I0 W/L exp(-10)."""
    model = made_up({})
    vt = cards.thermal_voltage(27)
    vgs = 0.4 - 10 * 1.4 * vt
    expected = 1e-7 * (0.15 / 0.13) * math.exp(-10)
    assert model.current("nmos", 0.13, 0.15, vgs, 1.2) == pytest.approx(expected, rel=2e-3, abs=0)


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
    assert current == pytest.approx(1e-6 * (0.15 / 0.13) * (q * q + q), rel=1e-6, abs=0)
    square_law = 1e-6 * (0.15 / 0.13) * (0.6 / (2 * 1.4 * vt)) ** 2
    assert 0.8 < current / square_law < 1.0


def test_dibl_knee_keeps_the_chord():
    """Whatever the knee, the threshold moves by dibl (VDDH - 50 mV) between the two Vds of the chord. Between
    them a knee of 0.9 V gives (g(1.2) - g(Vds)) / (g(1.2) - g(0.05)) of the chord with g(v) = v / (v + 0.9).
    At 0.4 V that is (0.5714 - 0.3077) / (0.5714 - 0.0526) = 0.5083, where the straight line gives 0.6957."""
    for knee in (0.3, 0.9, STRAIGHT):
        entry = {"dibl": 0.05, "knee": knee, "dibl_body": 0.0}
        assert cards.dibl_shift(entry, 0.05, 0.05, 1.2) == pytest.approx(0.05 * 1.15, rel=1e-12)
        assert cards.dibl_shift(entry, 1.2, 0.05, 1.2) == pytest.approx(0.0, abs=1e-15)
    entry = {"dibl": 0.05, "knee": 0.9, "dibl_body": 0.0}
    assert cards.dibl_shift(entry, 0.4, 0.05, 1.2) == pytest.approx(0.05 * 1.15 * 0.5083, rel=1e-3)
    entry["knee"] = STRAIGHT
    assert cards.dibl_shift(entry, 0.4, 0.05, 1.2) == pytest.approx(0.05 * 0.8, rel=1e-5)


@pytest.mark.parametrize("knee, vds", [(0.9, 0.17), (0.9, 0.65), (STRAIGHT, 0.4)])
def test_dibl_slope_is_the_derivative_of_the_shift(knee, vds):
    entry = {"dibl": 0.05, "knee": knee, "dibl_body": 0.01}
    step = 1e-5
    derivative = (cards.dibl_shift(entry, vds - step, 0.05, 1.2, 0.6) - cards.dibl_shift(entry, vds + step, 0.05, 1.2, 0.6)) / (2 * step)
    assert cards.dibl_slope(entry, vds, 0.05, 1.2, 0.6) == pytest.approx(derivative, rel=1e-6)


def test_knee_moves_the_middle_current():
    """In weak inversion at Vds 0.4 V, a knee of 0.9 V puts the threshold (0.6957 - 0.5083) 57.5 mV = 10.8 mV
    lower than the straight line, and the current higher by exp(10.8 mV / (n VT))."""
    vt = cards.thermal_voltage(27)
    vgs = 0.4 - 10 * 1.4 * vt
    straight = made_up({"dibl": 0.05}).current("nmos", 0.13, 0.15, vgs, 0.4)
    bent = made_up({"dibl": 0.05, "knee": 0.9}).current("nmos", 0.13, 0.15, vgs, 0.4)
    assert bent / straight == pytest.approx(math.exp(0.05 * 1.15 * (0.6957 - 0.5083) / (1.4 * vt)), rel=2e-3)


def test_slope_moves_with_drain_voltage():
    """n_low is the slope at 50 mV: 0.2 V further below threshold the current falls by exp(0.2 / (n_low VT))."""
    vt = cards.thermal_voltage(27)
    model = made_up({"n_low": 1.5})
    ratio = model.current("nmos", 0.13, 0.15, 0.4 - 8 * vt, 0.05) / model.current("nmos", 0.13, 0.15, 0.2 - 8 * vt, 0.05)
    assert ratio == pytest.approx(math.exp(0.2 / (1.5 * vt)), rel=2e-3)


def test_body_bias_in_weak_inversion():
    """10 slope factors of VT below the raised threshold, with the slope factor n - depletion (1/sqrt(0.8) -
    1/sqrt(0.8 + Vsb)) of the bias, the current is again I0 W/L exp(-10). The threshold rises by
    0.2 (sqrt(1.45) - sqrt(0.8)) = 61.9 mV at 0.65 V."""
    vt = cards.thermal_voltage(27)
    model = made_up({})
    entry = model.entry("nmos", 0.13, 0.15)
    shift = cards.body_shift(entry, 0.65)
    assert shift == pytest.approx(0.2 * (math.sqrt(1.45) - math.sqrt(0.8)), rel=1e-12)
    assert shift == pytest.approx(0.0619, abs=1e-4)
    biased = 1.4 - 0.1 * (1 / math.sqrt(0.8) - 1 / math.sqrt(1.45))
    vgs = 0.4 + shift - 10 * biased * vt
    expected = 1e-7 * (0.15 / 0.13) * math.exp(-10)
    assert model.current("nmos", 0.13, 0.15, vgs, 1.2, vsb=0.65) == pytest.approx(expected, rel=3e-3, abs=0)


def test_body_bias_in_strong_inversion_only_shifts():
    """Far above threshold the body term only raises the threshold: the current at Vgs + shift with the bias
    is the current at Vgs without it."""
    model = made_up({"i0": 1e-6, "mobility": 0.3, "saturation": 0.2})
    shift = cards.body_shift(model.entry("nmos", 0.13, 0.15), 0.65)
    for vds in (0.2, 1.2):
        assert (model.current("nmos", 0.13, 0.15, 1.1 + shift, vds, vsb=0.65)
                == pytest.approx(model.current("nmos", 0.13, 0.15, 1.1, vds), rel=1e-6, abs=0))


def test_body_bias_lengthens_the_dibl_chord():
    """With dibl_body 0.02 V/V, the weak-inversion current from Vds 0.2 V to 1.2 V rises by the chord at the
    bias, (dibl 1.15 + 0.02 Vsb) of which 1 / 1.15 falls between 0.2 V and 1.2 V on a straight line, over the
    slope factor of the bias."""
    vt = cards.thermal_voltage(27)
    model = made_up({"dibl": 0.05, "dibl_body": 0.02})
    biased = 1.4 - 0.1 * (1 / math.sqrt(0.8) - 1 / math.sqrt(1.4))
    vgs = 0.4 - 10 * 1.4 * vt
    ratio = model.current("nmos", 0.13, 0.15, vgs, 1.2, vsb=0.6) / model.current("nmos", 0.13, 0.15, vgs, 0.2, vsb=0.6)
    assert ratio == pytest.approx(math.exp((0.05 * 1.15 + 0.02 * 0.6) / 1.15 / (biased * vt)), rel=3e-3)


@pytest.mark.parametrize("vsb", [-0.1, "0.3", float("nan"), True])
def test_body_bias_must_be_a_reverse_bias(vsb):
    with pytest.raises(InputError, match="source-to-body voltage"):
        made_up({}).current("nmos", 0.13, 0.15, 0.35, 1.2, vsb=vsb)


def test_floor_adds_per_width():
    """The floor is read at Vdg, linear in log between the sweeps' drain voltages: halfway from 0.2 V to 0.65 V
    it is the geometric mean of 2 and 8 uA/m. Body bias adds the junction leakage from Vds to Vds + Vsb."""
    model = made_up({"floor_low": 1e-6, "floor_middle": [2e-6, 8e-6], "floor_high": 16e-6, "vth": 2.0,
                     "junction_leakage": [1e-7, 2e-7, 4e-7, 1e-6, 3e-6, 5e-6]})
    width = 1.2e-6
    assert model.current("nmos", 0.13, 0.15, 0.0, 1.2, fingers=8) == pytest.approx(16e-6 * width, rel=1e-3, abs=0)
    assert model.current("nmos", 0.13, 0.15, 0.0, 0.425, fingers=8) == pytest.approx(4e-6 * width, rel=1e-3, abs=0)
    assert model.current("nmos", 0.13, 0.15, 0.225, 0.65, fingers=8) == pytest.approx(4e-6 * width, rel=1e-3, abs=0)
    assert model.current("nmos", 0.13, 0.15, 0.0, 1.2, fingers=8, vsb=0.6) == pytest.approx(18e-6 * width, rel=1e-3, abs=0)


def test_gate_current_by_hand():
    """Per drawn gate area, linear in log between the gate biases: at 0.75 V the geometric mean of the
    figures at 0.7 V and 0.8 V. Below the lowest bias it falls in proportion to Vgs, and at VDDH it is the
    last figure. Eight 0.15/0.13 um fingers have 0.156 um2 of gate."""
    table = [10.0 ** (k - 12) for k in range(len(GATE_BIAS))]
    model = made_up({"gate_current": table})
    area = 8 * 0.15e-6 * 0.13e-6
    assert model.gate_current("nmos", 0.13, 0.15, 0.75, fingers=8) == pytest.approx(math.sqrt(1e-6 * 1e-5) * area, rel=1e-12, abs=0)
    assert model.gate_current("nmos", 0.13, 0.15, 1.2, fingers=8) == pytest.approx(1e-1 * area, rel=1e-12, abs=0)
    assert model.gate_current("nmos", 0.13, 0.15, 0.05, fingers=8) == pytest.approx(0.5e-12 * area, rel=1e-12, abs=0)
    assert model.gate_current("nmos", 0.13, 0.15, 0.0) == 0.0
    assert model.gate_current("nmos", 0.13, 0.15, 1.5) == model.gate_current("nmos", 0.13, 0.15, 1.2)


def test_gate_current_of_the_reset_on_its_card():
    """MN3 of the sized design, one 1.2/1 um finger with INB at VDDL of 0.75 V at tt: the card's figures
    at 0.7 V and 0.8 V, their geometric mean, times 1.2 um2."""
    entry = card("tt27").entry("nmos", 1.0, 1.2)
    table = dict(zip(GATE_BIAS, entry["gate_current"]))
    expected = math.sqrt(table[0.7] * table[0.8]) * 1.2e-12
    assert card("tt27").gate_current("nmos", 1.0, 1.2, 0.75) == pytest.approx(expected, rel=1e-12, abs=0)
    assert 1e-12 < expected < 1e-10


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
    (lambda text: text.replace('"knee": ', '"former_knee": ', 1), "garbled: 'knee'"),
    (lambda text: text.replace('"knee": ', '"knee": "x", "former_knee": ', 1), "knee is not a number"),
    (lambda text: text.replace('"knee": ', '"knee": 0, "former_knee": ', 1), "knee must be positive"),
    (lambda text: text.replace('"knee": ', '"knee": -0.9, "former_knee": ', 1), "knee must be positive"),
    (lambda text: text.replace('"n_low": ', '"n_low": 0, "former_n_low": ', 1), "n_low must be positive"),
    (lambda text: text.replace('"dibl_body": ', '"former_dibl_body": ', 1), "garbled: 'dibl_body'"),
    (lambda text: text.replace('"dibl_body": ', '"dibl_body": null, "former_dibl_body": ', 1), "dibl_body is not a number"),
    (lambda text: text.replace('"body": ', '"former_body": ', 1), "garbled: 'body'"),
    (lambda text: text.replace('"body": ', '"body": "x", "former_body": ', 1), "body is not a number"),
    (lambda text: text.replace('"body": ', '"body": 0, "former_body": ', 1), "body must be positive"),
    (lambda text: text.replace('"surface": ', '"surface": -0.8, "former_surface": ', 1), "surface must be positive"),
    (lambda text: text.replace('"depletion": ', '"depletion": 0, "former_depletion": ', 1), "depletion must be positive"),
    (lambda text: text.replace('"depletion": ', '"depletion": 5, "former_depletion": ', 1), "n below 0"),
    (lambda text: text.replace('"floor_middle": [', '"floor_middle": [1e-9, ', 1), "floor_middle is not a list of 2"),
    (lambda text: text.replace('"junction_leakage": [', '"junction_leakage": [-1e-9, ', 1), "junction_leakage is not a list of 6"),
    (lambda text: text.replace('"vds_middle": [0.2, 0.65]', '"vds_middle": [0.65, 0.2]', 1), "do not rise"),
    (lambda text: text.replace('"body_bias": [0.6, 1.2],', '', 1), "garbled: 'body_bias'"),
    (lambda text: text.replace('"gate_current": ', '"former_gate_current": ', 1), "garbled: 'gate_current'"),
    (lambda text: text.replace('"gate_current": [', '"gate_current": ["x", ', 1), "gate_current is not a list of 12"),
    (lambda text: text.replace('"gate_current": [', '"gate_current": [-1e-3, ', 1), "gate_current is not a list of 12"),
    (lambda text: text.replace('"gate_current": [', '"gate_current": [1e-3, ', 1), "gate_current is not a list of 12"),
    (lambda text: text.replace('"gate_current": [', '"gate_current": [NaN, ', 1), "can't be read|gate_current is not a list"),
    (lambda text: text.replace('"gate_bias": [', '"gate_bias": [0.05, ', 1), "gate_current is not a list of 13"),
    (lambda text: text.replace('"gate_bias": [0.1, ', '"gate_bias": [', 1), "gate_current is not a list of 11"),
    (lambda text: text.replace('"gate_bias": [0.1, 0.2, ', '"gate_bias": [0.2, 0.1, ', 1), "gate biases .* do not rise"),
    (lambda text: text.replace(', 1.1, 1.2],', ', 1.1, 1.3],', 1), "gate biases .* to VDDH"),
    (lambda text: text.replace('"gate_bias": [0.1, ', '"gate_bias": [-0.1, ', 1), "gate biases .* do not rise"),
    (lambda text: text.replace('"gate_bias": ', '"former_gate_bias": ', 1), "garbled: 'gate_bias'"),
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
