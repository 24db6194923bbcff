"""Inverter transfer and gain equations against the thesis's own forms and against ngspice."""

import math

import pytest

from teal_shift import cards
from teal_shift.equations import inverter
from teal_shift.equations.inverter import Branch, Inverter
from teal_shift.errors import InputError
from teal_shift.sizes import Size

from conftest import ROOT, falling_crossing, ngspice, nearest_samples, run_patched

DEVICES = ROOT / "data/devices"

# We compare at ss, 27 C and VDD 0.35 V. The block's MNI is a 0.5 um nMOS with a low threshold, and ss at
# the lower supply keeps it furthest below threshold at the switching point, where the current's log-slope
# is the straight line of the card's fit. test_comparison_point_is_weak_inversion holds that.
PROCESS = "ss"
CORNER = "ss27"
VDD = 0.35
STEP = 1e-4

# The first cut's input inverter, and a second one of two short devices at the sizes of MNO and MPO, in which
# the nMOS's DIBL weighs in the gain as much as the pMOS's.
INVERTERS = {
    "MNI/MPI": (Size(0.15, 0.5), Size(1.2, 0.13)),
    "MNO/MPO": (Size(0.3, 0.13), Size(0.6, 0.13)),
}
# transfer curve points, as shares of VDD on the simulated output
CURVE = (0.9, 0.75, 0.5, 0.25, 0.1)
GAIN = ("maximum gain", "gain at switching point")

# listed misses, as (inverter, figure)
MISSES = set()


def model(name, corner=CORNER):
    pull_down, pull_up = INVERTERS[name]
    return inverter.inverter(cards.load(DEVICES / f"{corner}.json"), pull_down, pull_up, VDD)


def thesis(vout, eta, vt, vdd, i0n, i0p, vthn, vthp):
    """Equations 4.3 to 4.5 as printed, with one eta and no DIBL."""
    rise, fall, both = math.exp((vout - vdd) / vt), math.exp(-vout / vt), math.exp(-vdd / vt)
    vin = (vdd + (vthn - vthp)) / 2 + eta * vt / 2 * math.log(i0p * (1 - rise) / (i0n * (1 - fall)))
    gain = 2 / eta * (rise + fall - both - 1) / (rise + fall - 2 * both)
    maximum = 1 / eta * (math.exp(vdd / (2 * vt)) - 1)
    return vin, gain, maximum


# hand calculation

def test_reduces_to_the_thesis():
    vt = cards.thermal_voltage(27)
    made_up = Inverter(Branch(2e-8, 0.40, 1.3), Branch(5e-8, 0.45, 1.3), 0.3, vt)
    for vout in (0.01, 0.1, 0.15, 0.2, 0.29):
        vin, gain, maximum = thesis(vout, 1.3, vt, 0.3, 2e-8, 5e-8, 0.40, 0.45)
        assert made_up.input_voltage(vout) == pytest.approx(vin, rel=1e-12)
        assert made_up.gain(vout) == pytest.approx(gain, rel=1e-9)
    assert made_up.maximum_gain() == pytest.approx(maximum, rel=1e-12)
    assert made_up.eta == pytest.approx(1.3, rel=1e-15)


def made_up_with_dibl():
    return Inverter(Branch(3e-8, 0.45, 1.2, 0.05), Branch(8e-8, 0.50, 1.6, 0.03), VDD, cards.thermal_voltage(27))


def weak_current(side, vgs, vds, vt):
    """Equation 4.2 with the threshold lowered by DIBL, written out afresh."""
    return side.prefactor * math.exp((vgs - side.threshold + side.dibl * vds) / (side.slope * vt)) * (1 - math.exp(-vds / vt))


def test_unequal_slopes_and_dibl_balance_the_currents():
    """eta is the harmonic mean of 1.2 and 1.6, 1.371, and on the solved curve the two currents of 4.2 agree."""
    made_up = made_up_with_dibl()
    assert made_up.eta == pytest.approx(2 * 1.2 * 1.6 / (1.2 + 1.6), rel=1e-15)
    vt = made_up.thermal_voltage
    for vin in (0.05, 0.15, 0.2, 0.25, 0.3):
        vout = made_up.output_voltage(vin)
        down = weak_current(made_up.pull_down, vin, vout, vt)
        up = weak_current(made_up.pull_up, VDD - vin, VDD - vout, vt)
        assert down == pytest.approx(up, rel=1e-9)


def test_gain_is_the_slope_of_the_transfer():
    made_up = made_up_with_dibl()
    step = 1e-6
    for vout in (0.02, 0.1, 0.175, 0.25, 0.33):
        slope = (made_up.input_voltage(vout + step) - made_up.input_voltage(vout - step)) / (2 * step)
        assert made_up.gain(vout) == pytest.approx(1 / slope, rel=1e-5)
    assert made_up.maximum_gain() == pytest.approx(-made_up.gain(VDD / 2), rel=1e-12)
    assert -made_up.gain(VDD / 2 - 0.01) < made_up.maximum_gain() > -made_up.gain(VDD / 2 + 0.01)
    assert made_up.gain_at_input(made_up.switching_point()) == pytest.approx(made_up.gain(VDD / 2), rel=1e-9)


@pytest.mark.parametrize("vin", [0.0, VDD])
def test_solve_converges_at_the_rails(vin):
    made_up = made_up_with_dibl()
    vout = made_up.output_voltage(vin)
    assert abs(vout - (VDD - vin)) < 0.01
    for inverter_model in [made_up] + [model("MNI/MPI", corner) for corner in ("tt27", "ss27", "ff27", "ss-40", "ff85")]:
        vout = inverter_model.output_voltage(vin)
        assert 0 < vout < VDD
        assert inverter_model.input_voltage(vout) == pytest.approx(vin, abs=1e-9)


def test_output_voltage_inverts_input_voltage():
    made_up = made_up_with_dibl()
    for vout in (0.05, 0.1, 0.175, 0.25, 0.3):
        assert made_up.output_voltage(made_up.input_voltage(vout)) == pytest.approx(vout, abs=1e-12)


# missing and garbled inputs

@pytest.mark.parametrize("pull_down, pull_up, supply, message", [
    (Size(0.45, 0.13), Size(1.2, 0.13), VDD, "finger width"),
    (Size(0.15, 0.2), Size(1.2, 0.13), VDD, "not characterised at L = 0.2"),
    (Size(0.15, 0.5), Size(1.2, 0.13, 0), VDD, "ng 0"),
    (None, Size(1.2, 0.13), VDD, "needs w, l and ng"),
    (Size(0.15, 0.5), Size(1.2, 0.13), 0.0, "above 0 V"),
    (Size(0.15, 0.5), Size(1.2, 0.13), -0.35, "above 0 V"),
    (Size(0.15, 0.5), Size(1.2, 0.13), None, "not a number"),
    (Size(0.15, 0.5), Size(1.2, 0.13), "0.35", "not a number"),
    (Size(0.15, 0.5), Size(1.2, 0.13), math.nan, "not a number"),
])
def test_bad_inverter_fails(pull_down, pull_up, supply, message):
    with pytest.raises(InputError, match=message):
        inverter.inverter(cards.load(DEVICES / "tt27.json"), pull_down, pull_up, supply)


@pytest.mark.parametrize("vin", [-0.001, VDD + 0.001, None, "0.1", math.inf])
def test_input_outside_the_supply_fails(vin):
    with pytest.raises(InputError, match="input voltage"):
        model("MNI/MPI").output_voltage(vin)


@pytest.mark.parametrize("vout", [0.0, VDD, -0.1])
def test_output_on_or_past_a_rail_fails(vout):
    with pytest.raises(InputError, match="output voltage"):
        model("MNI/MPI").input_voltage(vout)


# against ngspice

def deck():
    lines = [f"* inverter transfer, {PROCESS}, 27 C, VDD {VDD} V", f".lib cornerMOSlv.lib mos_{PROCESS}", ".temp 27",
             ".option reltol=1e-6 abstol=1e-15", f"Vdd vdd 0 {VDD}", "Vin in 0 0"]
    for index, (pull_down, pull_up) in enumerate(INVERTERS.values()):
        lines += [f"Xn{index} out{index} in 0 0 sg13_lv_nmos w={pull_down.w}u l={pull_down.l}u ng={pull_down.ng}",
                  f"Xp{index} out{index} in vdd vdd sg13_lv_pmos w={pull_up.w}u l={pull_up.l}u ng={pull_up.ng}"]
    lines += [".control", f"dc vin 0 {VDD} {STEP}", "set wr_singlescale",
              "wrdata transfer.txt " + " ".join(f"v(out{index})" for index in range(len(INVERTERS))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_figures(vin, vout):
    """Switching point, |gain| there, largest |gain|, and the (Vin, Vout) samples of the CURVE shares."""
    gains = [(vout[k - 1] - vout[k + 1]) / (vin[k + 1] - vin[k - 1]) for k in range(1, len(vin) - 1)]
    switching, k, share = falling_crossing(vin, vout, VDD / 2)
    return {"switching point": switching, "gain at switching point": gains[k - 2] + share * (gains[k - 1] - gains[k - 2]),
            "maximum gain": max(gains), "curve": nearest_samples(vin, vout, [fraction * VDD for fraction in CURVE]),
            "gains": gains}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    ngspice(deck(), folder)
    rows = [[float(value) for value in line.split()] for line in (folder / "transfer.txt").read_text().splitlines() if line.strip()]
    assert len(rows) == round(VDD / STEP) + 1 and all(len(row) == 1 + len(INVERTERS) for row in rows)
    vin = [row[0] for row in rows]
    return {name: sweep_figures(vin, [row[1 + index] for row in rows]) for index, name in enumerate(INVERTERS)}


def predicted(name, vouts):
    """The model's figures for one inverter, with the transfer curve as Vin at each simulated Vout. A patched
    copy of the package runs this same function."""
    inverter_model = model(name)
    return {"switching point": inverter_model.switching_point(),
            "curve": [inverter_model.input_voltage(vout) for vout in vouts],
            "maximum gain": inverter_model.maximum_gain(),
            "gain at switching point": -inverter_model.gain(VDD / 2)}


def factors(name, prediction, figures):
    """{figure: factor}. A Vin error dV at one Vout means the two currents disagree by exp(dV (1/nN + 1/nP) / VT),
    so each voltage is compared through that ratio, and the gains directly."""
    inverter_model = model(name)
    weight = 2 / (inverter_model.eta * inverter_model.thermal_voltage)
    found = {"switching point": math.exp(abs(prediction["switching point"] - figures["switching point"]) * weight)}
    for fraction, vin, (simulated_vin, _) in zip(CURVE, prediction["curve"], figures["curve"]):
        found[f"curve at {fraction:g} VDD"] = math.exp(abs(vin - simulated_vin) * weight)
    for figure in GAIN:
        found[figure] = cards.worst_ratio([(prediction[figure], figures[figure])])[0]
    return found


def outside(name, prediction, figures):
    inverter_model = model(name)
    band = inverter_model.eta * inverter_model.thermal_voltage * math.log(1.5)
    missed = {(name, figure) for figure, factor in factors(name, prediction, figures).items() if factor > cards.AGREEMENT}
    if abs(prediction["switching point"] - figures["switching point"]) > band:
        missed.add((name, "switching point voltage"))
    return missed


def prediction_for(name, simulated):
    return predicted(name, [vout for _, vout in simulated[name]["curve"]])


@pytest.mark.parametrize("name", INVERTERS)
def test_comparison_point_is_weak_inversion(name, simulated):
    """At the simulated switching point the card's all-region current of each device is the weak-inversion
    exponential of the model within 1 %."""
    card = cards.load(DEVICES / f"{CORNER}.json")
    inverter_model = model(name)
    vin, vout, vt = simulated[name]["switching point"], VDD / 2, inverter_model.thermal_voltage
    pull_down, pull_up = (inverter.shape(kind, size) for kind, size in zip(("nmos", "pmos"), INVERTERS[name]))
    down = card.current("nmos", *pull_down[:2], vin, vout, pull_down[2])
    up = card.current("pmos", *pull_up[:2], VDD - vin, VDD - vout, pull_up[2])
    assert down == pytest.approx(weak_current(inverter_model.pull_down, vin, vout, vt), rel=0.01)
    assert up == pytest.approx(weak_current(inverter_model.pull_up, VDD - vin, VDD - vout, vt), rel=0.01)


def test_curve_points_lie_in_the_steep_part(simulated):
    for figures in simulated.values():
        for vin, _ in figures["curve"]:
            index = round(vin / STEP)
            assert figures["gains"][index - 1] > 1


@pytest.mark.parametrize("name", INVERTERS)
def test_inverter_holds_ngspice(name, simulated, predictions):
    prediction = prediction_for(name, simulated)
    figures = simulated[name]
    pairs = {"switching point": (prediction["switching point"], figures["switching point"])}
    pairs |= {f"curve at {fraction:g} VDD": (vin, simulated_vin)
              for fraction, vin, (simulated_vin, _) in zip(CURVE, prediction["curve"], figures["curve"])}
    pairs |= {figure: (prediction[figure], figures[figure]) for figure in GAIN}
    for figure, factor in factors(name, prediction, figures).items():
        print(f"{name} at {CORNER}, VDD {VDD} V, {figure}: predicted {pairs[figure][0]:.5g}, "
              f"simulated {pairs[figure][1]:.5g}, factor {factor:.3f}")
        kind = "inverter gain" if figure in GAIN else "inverter transfer"
        unit = "" if kind == "inverter gain" else "V"
        predictions(f"{kind}, {figure}", f"{name} {INVERTERS[name][0].w:g}/{INVERTERS[name][0].l:g} and "
                    f"{INVERTERS[name][1].w:g}/{INVERTERS[name][1].l:g}, {CORNER}, VDD {VDD} V",
                    pairs[figure][0], pairs[figure][1], unit, f"{factor:.3f}")
    assert outside(name, prediction, figures) <= MISSES


def test_thesis_form_without_dibl_misses_the_gain(simulated):
    """Equation 4.5 with the cards' Vth at VDDH and no DIBL, against ngspice."""
    inverter_model = model("MNI/MPI")
    vddh = cards.load(DEVICES / f"{CORNER}.json").vddh
    plain = Inverter(*(Branch(side.prefactor, side.threshold - side.dibl * vddh, side.slope)
                       for side in (inverter_model.pull_down, inverter_model.pull_up)), VDD, inverter_model.thermal_voltage)
    print(f"maximum gain without DIBL {plain.maximum_gain():.1f}, with {inverter_model.maximum_gain():.1f}, "
          f"ngspice {simulated['MNI/MPI']['maximum gain']:.1f}")
    assert plain.maximum_gain() > 10 * simulated["MNI/MPI"]["maximum gain"]


# band edges

def shifted(figures, voltage=0.0, gain=1.0):
    return figures | {"switching point": figures["switching point"] + voltage,
                      "curve": [(vin + voltage, vout) for vin, vout in figures["curve"]],
                      "maximum gain": figures["maximum gain"] * gain,
                      "gain at switching point": figures["gain at switching point"] * gain}


@pytest.mark.parametrize("factor, fails", [(1.32, False), (1.34, True)])
def test_band_edges(simulated, factor, fails):
    """The simulated figures moved to a factor just inside or just past the band, on either side of the
    prediction itself."""
    name = "MNI/MPI"
    prediction = prediction_for(name, simulated)
    inverter_model = model(name)
    step = inverter_model.eta * inverter_model.thermal_voltage / 2 * math.log(factor)
    exact = {"switching point": prediction["switching point"],
             "curve": [(vin, vout) for vin, (_, vout) in zip(prediction["curve"], simulated[name]["curve"])],
             "maximum gain": prediction["maximum gain"], "gain at switching point": prediction["gain at switching point"]}
    for sign in (1, -1):
        for moved in (shifted(exact, voltage=sign * step), shifted(exact, gain=factor ** sign)):
            assert bool(outside(name, prediction, moved)) == fails


def test_switching_voltage_band(simulated):
    """n VT ln 1.5 with n = eta is 13.5 mV for MNI/MPI at ss. A shift just inside it passes as a voltage, and
    one just past it fails."""
    name = "MNI/MPI"
    prediction = prediction_for(name, simulated)
    inverter_model = model(name)
    band = inverter_model.eta * inverter_model.thermal_voltage * math.log(1.5)
    assert band == pytest.approx(0.0135, abs=0.0001)
    for scale, fails in ((0.999, False), (1.001, True)):
        figures = simulated[name] | {"switching point": prediction["switching point"] + scale * band}
        assert ((name, "switching point voltage") in outside(name, prediction, figures)) == fails


# planted bugs

TRANSFER = ("switching point",) + tuple(f"curve at {fraction:g} VDD" for fraction in CURVE)


@pytest.mark.parametrize("patch, figures", [
    ("transfer_doubled.patch", TRANSFER),
    ("transfer_halved.patch", TRANSFER),
    ("gain_doubled.patch", GAIN),
    ("gain_halved.patch", GAIN),
])
def test_planted_bug_fails_the_comparison(patch, figures, simulated, tmp_path):
    failed = set()
    for name in INVERTERS:
        vouts = [vout for _, vout in simulated[name]["curve"]]
        code = (f"import json, sys; sys.path.insert(0, {str(ROOT / 'tests')!r}); import test_inverter_equations as here; "
                f"print(json.dumps(here.predicted({name!r}, {vouts!r})))")
        prediction = run_patched(patch, tmp_path / name.replace("/", "_"), code)
        print(f"{patch} {name}: {factors(name, prediction, simulated[name])}")
        failed |= outside(name, prediction, simulated[name])
    assert {("MNI/MPI", figure) for figure in figures} <= failed
