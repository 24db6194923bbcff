"""The rival's contention model against the card's currents, the worst-corner pick and ngspice."""

import math

import pytest

from teal_shift import cards
from teal_shift.equations import rival
from teal_shift.errors import InputError
from teal_shift.sizes import Size

from conftest import ROOT, falling_crossing, ngspice, nearest_samples, run_patched

DEVICES = ROOT / "data/devices"
CORNERS = ["tt27", "ss27", "ff27", "ss-40", "ff85"]
VDDH = 1.2
STEP = 1e-3

# A short nMOS of eight 1.2 um fingers against one long, narrow pMOS finger. This is the shape the
# architecture gives the rival, with the nMOS wide enough for the node to reach VDDH/2 near VDDL 0.4 V at tt.
PULL_DOWN = Size(9.6, 0.13, 8)
PULL_UP = Size(0.15, 1.0)
# comparison points, as shares of VDDH on the simulated node
NODES = (0.75, 0.5, 0.25)

# listed misses, by figure
MISSES = set()


def card(corner="tt27"):
    return cards.load(DEVICES / f"{corner}.json")


# hand calculation

def test_contention_is_the_ratio_of_the_card_currents():
    model = card()
    sink = model.current("nmos", 0.13, 1.2, 0.4, 0.6, fingers=8)
    source = model.current("pmos", 1.0, 0.15, 1.2, 0.6)
    assert rival.contention(model, PULL_DOWN, PULL_UP, 0.4, VDDH, 0.6) == pytest.approx(sink / source, rel=1e-12)
    assert rival.crossing_ratio(model, PULL_DOWN, PULL_UP, 0.4, VDDH) == pytest.approx(sink / source, rel=1e-12)


@pytest.mark.parametrize("vddl", [0.3, 0.4, 0.5, 0.8])
def test_balance_equalises_the_currents(vddl):
    model = card()
    node = rival.balance(model, PULL_DOWN, PULL_UP, vddl, VDDH)
    assert 0 < node < VDDH
    assert rival.contention(model, PULL_DOWN, PULL_UP, vddl, VDDH, node) == pytest.approx(1, rel=1e-6)
    assert rival.balance(model, PULL_DOWN, PULL_UP, vddl + 0.01, VDDH) < node


def test_crossing_vddl_puts_the_balance_at_half_vddh():
    model = card()
    vddl = rival.crossing_vddl(model, PULL_DOWN, PULL_UP, VDDH)
    assert rival.crossing_ratio(model, PULL_DOWN, PULL_UP, vddl, VDDH) == pytest.approx(1, rel=1e-6)
    assert rival.balance(model, PULL_DOWN, PULL_UP, vddl, VDDH) == pytest.approx(VDDH / 2, abs=1e-6)


def test_a_pull_down_that_never_wins_fails():
    with pytest.raises(InputError, match="never out-pulls"):
        rival.crossing_vddl(card(), Size(0.15, 0.13), Size(9.6, 0.13, 8), VDDH)


def test_balance_with_a_pull_up_that_always_wins_tends_to_vddh():
    assert rival.balance(card(), PULL_DOWN, PULL_UP, 0.0, VDDH) > VDDH - 0.01


# worst corner

@pytest.mark.parametrize("order, weakest", [(["tt27", "ff27"], "tt27"), (["ff27", "tt27"], "tt27"),
                                             (["ss27", "ff85"], "ss27"), (["ff85", "ss27"], "ss27")])
def test_weakest_corner_in_either_order(order, weakest):
    corners = {name: card(name) for name in order}
    values = {name: rival.crossing_ratio(model, PULL_DOWN, PULL_UP, 0.4, VDDH) for name, model in corners.items()}
    assert len(set(values.values())) == 2
    assert rival.weakest_corner(corners, PULL_DOWN, PULL_UP, 0.4, VDDH) == (weakest, values[weakest])


def test_weakest_of_all_corners_is_cold_ss():
    corner, value = rival.weakest_corner(cards.load_all(DEVICES, CORNERS), PULL_DOWN, PULL_UP, 0.4, VDDH)
    print(f"weakest corner {corner}, contention ratio {value:.3g} at VDDL 0.4 V")
    assert corner == "ss-40"


def test_no_corners_fails():
    with pytest.raises(InputError, match="no corners"):
        rival.weakest_corner({}, PULL_DOWN, PULL_UP, 0.4, VDDH)


# missing and garbled inputs

@pytest.mark.parametrize("pull_down, pull_up, vddl, vddh, node, message", [
    (PULL_DOWN, PULL_UP, -0.01, VDDH, 0.6, "VDDL"),
    (PULL_DOWN, PULL_UP, 1.21, VDDH, 0.6, "VDDL"),
    (PULL_DOWN, PULL_UP, None, VDDH, 0.6, "not a number"),
    (PULL_DOWN, PULL_UP, 0.4, 0.0, 0.0, "VDDH"),
    (PULL_DOWN, PULL_UP, 0.4, "1.2", 0.6, "not a number"),
    (PULL_DOWN, PULL_UP, 0.4, VDDH, 1.3, "node voltage"),
    (Size(0.45, 0.13), PULL_UP, 0.4, VDDH, 0.6, "finger width"),
    (PULL_DOWN, Size(0.15, 2.0), 0.4, VDDH, 0.6, "not characterised at L = 2"),
    (PULL_DOWN, None, 0.4, VDDH, 0.6, "needs w, l and ng"),
])
def test_bad_input_fails(pull_down, pull_up, vddl, vddh, node, message):
    with pytest.raises(InputError, match=message):
        rival.contention(card(), pull_down, pull_up, vddl, vddh, node)


def test_balance_with_no_supply_fails():
    with pytest.raises(InputError, match="VDDH"):
        rival.balance(card(), PULL_DOWN, PULL_UP, 0.0, 0.0)


# against ngspice

def deck():
    return f"""* rival contention, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
.option reltol=1e-6 abstol=1e-15
Vdd vddh 0 {VDDH}
Vlow vddl 0 0
Xn node vddl 0 0 sg13_lv_nmos w={PULL_DOWN.w}u l={PULL_DOWN.l}u ng={PULL_DOWN.ng}
Xp node 0 vddh vddh sg13_lv_pmos w={PULL_UP.w}u l={PULL_UP.l}u ng={PULL_UP.ng}
.control
dc vlow 0 {VDDH} {STEP}
set wr_singlescale
wrdata contention.txt v(node)
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The VDDL at which the node crosses VDDH/2, and the (VDDL, node) samples nearest each share of NODES."""
    folder = tmp_path_factory.mktemp("rival")
    ngspice(deck(), folder)
    rows = [[float(value) for value in line.split()] for line in (folder / "contention.txt").read_text().splitlines() if line.strip()]
    assert len(rows) == round(VDDH / STEP) + 1 and all(len(row) == 2 for row in rows)
    vddl, node = [row[0] for row in rows], [row[1] for row in rows]
    return {"crossing": falling_crossing(vddl, node, VDDH / 2)[0],
            "points": nearest_samples(vddl, node, [fraction * VDDH for fraction in NODES])}


def predicted(points):
    """The contention ratio at each simulated (VDDL, node), which is 1 where the model agrees, and the
    crossing VDDL. A patched copy of the package runs this same function."""
    model = card()
    return {"ratios": [rival.contention(model, PULL_DOWN, PULL_UP, vddl, VDDH, node) for vddl, node in points],
            "crossing": rival.crossing_vddl(model, PULL_DOWN, PULL_UP, VDDH)}


def band():
    """n VT ln 1.5 for the nMOS, whose gate VDDL drives: 14.7 mV at tt."""
    return card().entry("nmos", PULL_DOWN.l, PULL_DOWN.w / PULL_DOWN.ng)["n"] * cards.thermal_voltage(27) * math.log(1.5)


def outside(prediction, figures):
    missed = {f"node at {fraction:g} VDDH" for fraction, ratio in zip(NODES, prediction["ratios"])
              if cards.worst_ratio([(ratio, 1.0)])[0] > cards.AGREEMENT}
    if abs(prediction["crossing"] - figures["crossing"]) > band():
        missed.add("crossing VDDL")
    return missed


def test_rival_holds_ngspice(simulated, predictions):
    prediction = predicted(simulated["points"])
    for fraction, (vddl, node), ratio in zip(NODES, simulated["points"], prediction["ratios"]):
        balanced = rival.balance(card(), PULL_DOWN, PULL_UP, vddl, VDDH)
        predictions("rival, balanced node", f"nMOS {PULL_DOWN.w:g}/{PULL_DOWN.l:g} against pMOS {PULL_UP.w:g}/{PULL_UP.l:g}, "
                    f"tt, VDDL {vddl:.3f} V", balanced, node, "V", f"{cards.worst_ratio([(ratio, 1.0)])[0]:.3f} in current")
        print(f"VDDL {vddl:.3f} V: node {node:.3f} V simulated, {balanced:.3f} V predicted, implied ratio {ratio:.3f}, "
              f"factor {cards.worst_ratio([(ratio, 1.0)])[0]:.3f}")
    print(f"crossing VDDL {prediction['crossing']:.4f} V predicted, {simulated['crossing']:.4f} V simulated, "
          f"band {band() * 1000:.1f} mV")
    assert outside(prediction, simulated) <= MISSES


def test_band_is_that_of_the_nmos():
    assert band() == pytest.approx(0.0147, abs=0.0001)


@pytest.mark.parametrize("factor, voltage, fails", [(1.32, 0.999, False), (1.34, 0.999, True), (1.32, 1.001, True)])
def test_band_edges(simulated, factor, voltage, fails):
    """A ratio just inside or past the band on either side, and a crossing just inside or past n VT ln 1.5."""
    for sign in (1, -1):
        prediction = {"ratios": [factor ** sign] * len(NODES), "crossing": simulated["crossing"] + sign * voltage * band()}
        assert bool(outside(prediction, simulated)) == fails


@pytest.mark.parametrize("patch", ["rival_doubled.patch", "rival_halved.patch"])
def test_planted_bug_fails_the_comparison(patch, simulated, tmp_path):
    code = (f"import json, sys; sys.path.insert(0, {str(ROOT / 'tests')!r}); import test_rival_equations as here; "
            f"print(json.dumps(here.predicted({simulated['points']!r})))")
    failed = outside(run_patched(patch, tmp_path, code), simulated)
    print(f"{patch}: outside at {sorted(failed)}")
    assert failed - MISSES
