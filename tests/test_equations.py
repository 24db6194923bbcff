"""Delay, energy, static current and minimum VDDL of the equations against ngspice on the extracted block."""

import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

import reference
from conftest import ROOT, built, kit_root, run_patched
from teal_shift import cards, sizes
from teal_shift.equations import block, delay, energy, load_block, minimum, predict, waves, worst
from teal_shift.errors import InputError

SIZES = ROOT / "design/level_shifter.sizes.toml"
NARROW = ROOT / "tests/cases/narrow_pair.sizes.toml"
CARDS = ROOT / "data/devices"
CARD_NAMES = {"ss": "ss27", "tt": "tt27"}
AGREEMENT = cards.AGREEMENT

# comparison points, where the current's log-slope is straight
DELAY_POINT = ("ss", 0.4)
STATIC_POINT = ("tt", 0.4)
MINIMUM_CORNER = "ss"
MINIMUM_BRACKET = (0.2, 0.35)
MINIMUM_ROUNDS = 4

# Listed misses: figures whose comparison leaves the band, with the factor reached in the run of record.
MISSES = {}


def factor(predicted, simulated):
    return cards.worst_ratio([(predicted, simulated)])[0]


def voltage_band(corner):
    """n VT ln 1.5 of the input device at the corner, in V."""
    card = cards.load(CARDS / f"{CARD_NAMES[corner]}.json")
    return card.entry("nmos", 0.13, 0.6)["n"] * cards.thermal_voltage(card.temperature) * math.log(1.5)


# simulations

@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    """The extracted netlist of the first cut rebuilt with the input pair of tests/cases/narrow_pair."""
    copy = tmp_path_factory.mktemp("narrow") / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    shutil.copy(NARROW, copy / "design/level_shifter.sizes.toml")
    for command in (["make", "build/gds/level_shifter.gds", "build/netlist/level_shifter.spice"],
                    ["signoff", "extract", "signoff/level_shifter.toml", "level_shifter"]):
        done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, f"{' '.join(command)} failed in the copy: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    return copy / "build/extracted/level_shifter.spice"


@pytest.fixture(scope="module")
def simulated(narrow, tmp_path_factory):
    netlist = built("build/extracted/level_shifter.spice")
    folder = tmp_path_factory.mktemp("reference")
    corner, vddl = DELAY_POINT
    jobs = {
        "first": lambda: reference.transition(netlist, corner, folder / "first", vddl=vddl),
        "narrow": lambda: reference.transition(narrow, corner, folder / "narrow", vddl=vddl),
        "static": lambda: reference.static(netlist, STATIC_POINT[0], folder / "static", vddl=STATIC_POINT[1]),
    }
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    results["minimum"] = reference.minimum(netlist, MINIMUM_CORNER, folder / "minimum", *MINIMUM_BRACKET, MINIMUM_ROUNDS)
    return results


def arguments(sizes_path, netlist, corner, vddl):
    return (str(sizes_path), str(CARDS), CARD_NAMES[corner], str(netlist), str(kit_root()), vddl)


@pytest.fixture(scope="module")
def predicted(narrow):
    netlist = built("build/extracted/level_shifter.spice")
    return {"first": predict(*arguments(SIZES, netlist, *DELAY_POINT)),
            "narrow": predict(*arguments(NARROW, narrow, *DELAY_POINT)),
            "static": predict(*arguments(SIZES, netlist, *STATIC_POINT))}


def patched(patch, tmp_path, sizes_path, netlist, corner, vddl):
    code = ("import json\nfrom teal_shift.equations import predict\n"
            f"print(json.dumps(predict(*{arguments(sizes_path, netlist, corner, vddl)!r})))")
    return run_patched(patch, tmp_path, code)


def simulated_minimum(simulated):
    low, high = simulated["minimum"]
    return (low + high) / 2


def minimum_time(vddl):
    """Predicted conversion time in s at one VDDL, and the predicted minimum VDDL."""
    shifter = first_cut(CARD_NAMES[MINIMUM_CORNER])
    least = minimum.minimum_vddl(shifter, block.Conditions(vddl=MINIMUM_BRACKET[1]), 0.15, MINIMUM_BRACKET[1])
    return minimum.conversion_time(shifter, block.Conditions(vddl=vddl)), least.vddl


def patched_minimum_time(vddl, patch, tmp_path):
    netlist = built("build/extracted/level_shifter.spice")
    code = ("import json\nfrom teal_shift import cards\nfrom teal_shift.equations import block, load_block, minimum\n"
            f"card = cards.load({str(CARDS / (CARD_NAMES[MINIMUM_CORNER] + '.json'))!r})\n"
            f"shifter = load_block({str(SIZES)!r}, card, {str(netlist)!r}, {str(kit_root())!r})\n"
            f"time = minimum.conversion_time(shifter, block.Conditions(vddl={vddl!r}))\n"
            f"least = minimum.minimum_vddl(shifter, block.Conditions(vddl={MINIMUM_BRACKET[1]!r}), 0.15, {MINIMUM_BRACKET[1]!r})\n"
            "print(json.dumps([time, least.vddl]))")
    return run_patched(patch, tmp_path, code)


# comparisons

FIGURES = {
    "delay": ("first", ("delay_rise", "delay_fall"), 1e9, "ns"),
    "energy": ("first", ("energy_rise", "energy_fall"), 1e15, "fJ"),
    "static": ("static", ("static_low", "static_high"), 1e12, "pA"),
    "narrow delay": ("narrow", ("delay_rise", "delay_fall"), 1e9, "ns"),
}
SIMULATED_NAMES = {"delay_rise": "delay_rise", "delay_fall": "delay_fall", "energy_rise": "energy_rise",
                   "energy_fall": "energy_fall", "static_low": "current_low", "static_high": "current_high"}
POINTS = {"first": "first cut, {0} 27 C, VDDL {1} V", "narrow": "pair 0.15/0.13, {0} 27 C, VDDL {1} V",
          "static": "first cut, {0} 27 C, VDDL {1} V"}


def point_name(run):
    return POINTS[run].format(*(STATIC_POINT if run == "static" else DELAY_POINT))


@pytest.mark.parametrize("kind", FIGURES)
def test_prediction_holds_ngspice(kind, simulated, predicted, predictions):
    run, names, scale, unit = FIGURES[kind]
    outside = {}
    for name in names:
        value, reference_value = predicted[run][name], simulated[run][SIMULATED_NAMES[name]]
        reached = factor(value, reference_value)
        predictions(f"{kind}, {name.split('_')[1]}", point_name(run), value * scale, reference_value * scale, unit,
                    f"{value / reference_value:.3f}")
        if reached > AGREEMENT:
            outside[f"{kind} {name}"] = round(reached, 3)
    assert set(outside) <= set(MISSES), f"outside {AGREEMENT}: {outside}"


def test_minimum_vddl_holds_ngspice(simulated, predictions):
    least = simulated_minimum(simulated)
    time, predicted_least = minimum_time(least)
    band = voltage_band(MINIMUM_CORNER)
    half = 10e-6 / 2
    predictions("minimum VDDL", f"first cut, {MINIMUM_CORNER} 27 C", predicted_least * 1e3, least * 1e3, "mV",
                f"{(predicted_least - least) * 1e3:+.1f} mV against {band * 1e3:.1f} mV")
    predictions("conversion time at the simulated minimum VDDL", f"first cut, {MINIMUM_CORNER} 27 C, VDDL {least * 1e3:.1f} mV",
                time * 1e9, half * 1e9, "ns", f"{time / half:.3f}")
    outside = {}
    if abs(predicted_least - least) > band:
        outside["minimum voltage"] = round(predicted_least - least, 4)
    if factor(time, half) > AGREEMENT:
        outside["minimum time"] = round(time / half, 3)
    assert set(outside) <= set(MISSES), f"outside the band: {outside}"


# planted bugs: each must make its own comparison fail

PATCHES = [
    ("delay_doubled.patch", "delay"), ("delay_halved.patch", "delay"),
    ("energy_doubled.patch", "energy"), ("energy_halved.patch", "energy"),
    ("static_doubled.patch", "static"), ("static_halved.patch", "static"),
    ("amplifier_doubled.patch", "narrow delay"), ("amplifier_halved.patch", "narrow delay"),
    ("minimum_doubled.patch", "minimum"), ("minimum_halved.patch", "minimum"),
]


@pytest.fixture(scope="module")
def planted(simulated, narrow, tmp_path_factory):
    """The predictions of every planted bug, two patched copies at a time."""
    folder = tmp_path_factory.mktemp("planted")
    least = simulated_minimum(simulated)

    def run(patch, kind):
        place = folder / patch.removesuffix(".patch")
        place.mkdir()
        if kind == "minimum":
            return patched_minimum_time(least, patch, place)
        run_name = FIGURES[kind][0]
        sizes_path, netlist = (NARROW, narrow) if run_name == "narrow" else (SIZES, built("build/extracted/level_shifter.spice"))
        return patched(patch, place, sizes_path, netlist, *(STATIC_POINT if run_name == "static" else DELAY_POINT))

    with ThreadPoolExecutor(2) as pool:
        futures = {patch: pool.submit(run, patch, kind) for patch, kind in PATCHES}
        return {patch: future.result() for patch, future in futures.items()}


@pytest.mark.parametrize("patch,kind", [item for item in PATCHES if item[1] != "minimum"])
def test_planted_bug_leaves_the_band(patch, kind, simulated, planted):
    run, names, _, _ = FIGURES[kind]
    inside = [name for name in names if f"{kind} {name}" not in MISSES
              and factor(planted[patch][name], simulated[run][SIMULATED_NAMES[name]]) <= AGREEMENT]
    assert not inside, f"{patch} leaves {inside} within {AGREEMENT}"


@pytest.mark.parametrize("patch", ["minimum_doubled.patch", "minimum_halved.patch"])
def test_planted_minimum_bug_leaves_the_band(patch, simulated, planted):
    time, predicted_least = planted[patch]
    assert factor(time, 10e-6 / 2) > AGREEMENT
    assert abs(predicted_least - simulated_minimum(simulated)) > voltage_band(MINIMUM_CORNER)


def test_amplifier_patch_moves_the_amplifier_term(predicted, planted):
    """Halving the input device's current doubles the time the amplifier spends on A, X and its output, while
    the input edge before it stays as it was, so the amplifier's term grows by 1.5 to 2 times."""
    for edge in ("rise", "fall"):
        growth = planted["amplifier_doubled.patch"][f"amplifier_{edge}"] / predicted["narrow"][f"amplifier_{edge}"]
        assert 1.5 < growth <= 2.05, f"{edge}: the amplifier term grew {growth:.3f} times"


# worst corner

def test_worst_corner_in_both_orders():
    assert worst({"ss27": {"delay": 2.0}, "ff27": {"delay": 1.0}}) == {"delay": ("ss27", 2.0)}
    assert worst({"ff27": {"delay": 1.0}, "ss27": {"delay": 2.0}}) == {"delay": ("ss27", 2.0)}
    assert worst({"a": {"energy": 1.0, "static": 5.0}, "b": {"energy": 3.0, "static": 4.0}}) == {
        "energy": ("b", 3.0), "static": ("a", 5.0)}


def test_worst_corner_refuses_a_gap():
    with pytest.raises(InputError):
        worst({})
    with pytest.raises(InputError):
        worst({"ss27": {"delay": 2.0}, "ff27": {}})
    with pytest.raises(InputError):
        worst({"ss27": {"delay": None}})


# inputs

def first_cut(corner="ss27"):
    return load_block(SIZES, cards.load(CARDS / f"{corner}.json"), built("build/extracted/level_shifter.spice"), kit_root())


def test_conditions_refuse_wrong_supplies():
    for vddl in (0.0, -0.1, 1.3):
        with pytest.raises(InputError):
            block.Conditions(vddl=vddl)
    with pytest.raises(InputError):
        block.Conditions(vddl=0.4, period=0.0)
    with pytest.raises(InputError):
        block.conditions({"supply": {"vddh": 1.2}}, 0.4)


def test_conditions_from_the_specification():
    spec = sizes.read_toml(ROOT / "spec/level_shifter.toml", "specification")
    found = block.conditions(spec, 0.4)
    assert found.period == pytest.approx(10e-6) and found.wire == pytest.approx(10e-15) and found.vddh == 1.2


def test_block_refuses_a_missing_net():
    shifter = first_cut()
    wiring = dict(shifter.wiring)
    del wiring["VR"]
    with pytest.raises(InputError, match="VR"):
        block.Block(shifter.sized, shifter.card, wiring, shifter.rated).capacitance("VR", 1.2)


def test_block_refuses_an_uncharacterised_finger():
    shifter = first_cut()
    devices = dict(shifter.sized.devices) | {"MN1": sizes.Size(0.45, 0.13)}
    with pytest.raises(InputError, match="finger"):
        block.Block(replace(shifter.sized, devices=devices), shifter.card, shifter.wiring, shifter.rated)


def test_minimum_refuses_a_bracket_that_does_not_convert():
    shifter = first_cut()
    with pytest.raises(InputError):
        minimum.minimum_vddl(shifter, block.Conditions(vddl=0.4), 0.35, 0.2)
    with pytest.raises(InputError, match="does not convert"):
        minimum.minimum_vddl(shifter, block.Conditions(vddl=0.4), 0.05, 0.1)


# the integrator against closed forms

def test_integrator_ramps_a_capacitor_at_constant_current():
    """10 nA into 5 fF: 2 mV per ns, so 0.6 V after 300 ns."""
    wave = waves.integrate([5e-15], lambda time, values: [10e-9], 0.0, [0.0], lambda time, values: values[0] >= 0.6)[0]
    assert wave.when(0.6, True) == pytest.approx(300e-9, rel=0.01)


def test_integrator_follows_an_exponential():
    """1 fF discharged through 1 Mohm from 1 V crosses 1/e at 1 ns."""
    wave = waves.integrate([1e-15], lambda time, values: [-values[0] / 1e6], 0.0, [1.0], lambda time, values: values[0] <= 0.1)[0]
    assert wave.when(math.exp(-1), False) == pytest.approx(1e-9, rel=0.02)


def test_integrator_stops_at_its_step_limit(monkeypatch):
    monkeypatch.setattr(waves, "MAX_STEPS", 50)
    with pytest.raises(ArithmeticError, match="50 steps"):
        waves.integrate([1e-15], lambda time, values: [0.0], 0.0, [0.0], lambda time, values: False)


def test_wave_without_a_crossing_gives_none():
    assert waves.Wave([0.0, 1.0], [0.0, 0.5]).when(0.6, True) is None
    assert waves.Wave([0.0, 1.0], [0.0, 0.5]).when(0.25, True) == pytest.approx(0.5)


def test_delay_terms_add_up():
    """The output edge comes after the amplifier's and the latch's, and the energy terms are positive."""
    shifter = first_cut()
    conditions = block.Conditions(vddl=0.4)
    rise, fall = delay.delays(shifter, conditions)
    for edge in (rise, fall):
        assert 0 < edge.inb < edge.delay and edge.amplifier < edge.delay and edge.latch <= edge.delay
    for edge in energy.energies(shifter, conditions, (rise, fall)):
        assert min(edge.amplifier, edge.latch, edge.switched, edge.through, edge.leakage, edge.low) >= 0


def test_estimated_wiring_predicts_near_the_extraction():
    """Before a layout is extracted the equations take the wiring estimated from the layout script's wire
    lengths. On the first cut that estimate gives delays within the agreement of those from the extraction."""
    card = cards.load(CARDS / "ss27.json")
    conditions = block.Conditions(vddl=0.4)
    extracted = delay.delays(first_cut(), conditions)
    estimated = delay.delays(load_block(SIZES, card, None, kit_root(), lengths_path=built("build/gds/level_shifter.wires.json")),
                             conditions)
    for from_extraction, from_estimate in zip(extracted, estimated):
        assert factor(from_estimate.delay, from_extraction.delay) <= AGREEMENT
