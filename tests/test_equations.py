"""Delay, energy, static current and minimum VDDL of the equations against ngspice on the extracted block."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from types import SimpleNamespace

import pytest

import converged
import reference
from conftest import FIRST_CUT, ROOT, first_cut_built, kit_root, laid_out, run_patched
from teal_shift import cards, sizes
from teal_shift.equations import block, delay, energy, load_block, minimum, predict, static, waves, worst
from teal_shift.errors import InputError

SIZES = FIRST_CUT
NARROW = ROOT / "tests/cases/narrow_pair.sizes.toml"
CARDS = ROOT / "data/devices"
CARD_NAMES = {"ss": "ss27", "tt": "tt27"}
AGREEMENT = cards.AGREEMENT

# comparison points, where the current's log-slope is straight
DELAY_POINT = ("ss", 0.4)
STATIC_POINT = ("tt", 0.4)
# At the top of the VDDL range the gate current of MPI, MN3 and MN4 is most of the VDDL pin's current
# with IN held low, so the new term is held there on its own rail.
GATE_POINT = ("tt", 1.2)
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
    copy = laid_out(NARROW, tmp_path_factory.mktemp("narrow"))
    return copy / "build/extracted/level_shifter.spice"


@pytest.fixture(scope="module")
def simulated(narrow, tmp_path_factory):
    netlist = first_cut_built("build/extracted/level_shifter.spice")
    folder = tmp_path_factory.mktemp("reference")
    corner, vddl = DELAY_POINT
    jobs = {
        "first": lambda: reference.transition(netlist, corner, folder / "first", vddl=vddl),
        "narrow": lambda: reference.transition(narrow, corner, folder / "narrow", vddl=vddl),
        "static": lambda: reference.static(netlist, STATIC_POINT[0], folder / "static", vddl=STATIC_POINT[1]),
        "gate": lambda: reference.static(netlist, GATE_POINT[0], folder / "gate", vddl=GATE_POINT[1]),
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
    netlist = first_cut_built("build/extracted/level_shifter.spice")
    return {"first": predict(*arguments(SIZES, netlist, *DELAY_POINT)),
            "narrow": predict(*arguments(NARROW, narrow, *DELAY_POINT)),
            "static": predict(*arguments(SIZES, netlist, *STATIC_POINT)),
            "gate": predict(*arguments(SIZES, netlist, *GATE_POINT))}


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
    netlist = first_cut_built("build/extracted/level_shifter.spice")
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
    "static, VDDL pin": ("gate", ("static_low_vddl",), 1e12, "pA"),
    "narrow delay": ("narrow", ("delay_rise", "delay_fall"), 1e9, "ns"),
}
SIMULATED_NAMES = {"delay_rise": "delay_rise", "delay_fall": "delay_fall", "energy_rise": "energy_rise",
                   "energy_fall": "energy_fall", "static_low": "current_low", "static_high": "current_high",
                   "static_low_vddl": "vddl_low"}
POINTS = {"first": "first cut, {0} 27 C, VDDL {1} V", "narrow": "pair 0.15/0.13, {0} 27 C, VDDL {1} V",
          "static": "first cut, {0} 27 C, VDDL {1} V", "gate": "first cut, {0} 27 C, VDDL {1} V"}
RUN_POINTS = {"first": DELAY_POINT, "narrow": DELAY_POINT, "static": STATIC_POINT, "gate": GATE_POINT}


def point_name(run):
    return POINTS[run].format(*RUN_POINTS[run])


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


# the converged reference: the same equations integrated until the step no longer moves them

CONVERGED = ROOT / "reports/converged.md"
CONVERGED_POINTS = {"first cut, ss27, VDDL 0.4 V": "first", "pair 0.15/0.13, ss27, VDDL 0.4 V": "narrow",
                    "first cut, tt27, VDDL 0.4 V": "static"}
MINIMUM_POINT = f"first cut, ss27, bracket 0.15 V to {MINIMUM_BRACKET[1]} V"


def test_predictions_hold_the_converged_reference(simulated, predicted, moves):
    # The reference's static rows hold the static model of commit 47a79a3, which had neither the settling of
    # both amplifiers and of P7 after the edge nor the gate current at VDDL. They no longer stand for these
    # equations, so the static figures are held against a tighter integration of their own below.
    figures = {key: value for key, value in converged.read(CONVERGED).items() if not key[1].startswith("static")}
    least = simulated_minimum(simulated)
    time, predicted_least = minimum_time(least)
    found = {}
    for (point, figure), value in figures.items():
        if point in CONVERGED_POINTS:
            found[(point, figure)] = predicted[CONVERGED_POINTS[point]][figure]
        elif figure == "conversion" and point == f"first cut, ss27, VDDL {least * 1e3:.1f} mV":
            found[(point, figure)] = time
        elif figure == "minimum_vddl" and point == MINIMUM_POINT:
            found[(point, figure)] = predicted_least
    assert set(found) == set(figures), f"points of the reference that the tests don't predict: {set(figures) - set(found)}"
    assert {point for point, _ in figures} >= set(CONVERGED_POINTS) | {MINIMUM_POINT}
    outside = {}
    for key, value in figures.items():
        moved = converged.move(found[key], value)
        moves(*key, found[key], value)
        if moved > converged.LARGEST_MOVE:
            outside[key] = round(moved, 4)
    assert not outside, f"moved by more than {converged.LARGEST_MOVE:.0%} from the converged reference: {outside}"


STATIC_POINTS = [(SIZES, "first cut", "tt27"), (SIZES, "first cut", "ss27"), (NARROW, "pair 0.15/0.13", "ss27")]


def static_figures(narrow):
    """Both held states at VDDL 0.4 V at the static points, in A."""
    found = {}
    for sizes_path, name, corner in STATIC_POINTS:
        netlist = narrow if sizes_path == NARROW else first_cut_built("build/extracted/level_shifter.spice")
        shifter = load_block(sizes_path, cards.load(CARDS / f"{corner}.json"), netlist, kit_root())
        low, high = static.static_current(shifter, block.Conditions(vddl=0.4))
        found[(f"{name}, {corner}, VDDL 0.4 V", "static_low")] = low.total
        found[(f"{name}, {corner}, VDDL 0.4 V", "static_high")] = high.total
    return found


def test_static_holds_a_tighter_integration(narrow, monkeypatch, moves):
    """The settling after the edge integrated with tolerances a hundred times tighter and samples every
    0.25 mV in place of 4 mV moves no static figure by more than the 2 % that the converged reference
    allows the other figures."""
    usual = static_figures(narrow)
    monkeypatch.setattr(waves, "RELATIVE", waves.RELATIVE / 100)
    monkeypatch.setattr(waves, "ABSOLUTE", waves.ABSOLUTE / 100)
    monkeypatch.setattr(waves, "SAMPLE_VOLTAGE", waves.SAMPLE_VOLTAGE / 16)
    tight = static_figures(narrow)
    outside = {}
    for key, value in tight.items():
        moves(key[0] + ", tighter integration", key[1], usual[key], value)
        if converged.move(usual[key], value) > converged.LARGEST_MOVE:
            outside[key] = round(converged.move(usual[key], value), 4)
    assert not outside, f"moved by more than {converged.LARGEST_MOVE:.0%} from the tighter integration: {outside}"


REPORT = """# Converged reference of the equations

## Reference figures

At a step of 0.125 mV.

| Point | Figure | Value |
|---|---|---|
| first cut, ss27, VDDL 0.4 V | delay_rise | 121.5 ns |
| first cut, ss27, VDDL 0.4 V | energy_rise | 89.9 fJ |
| first cut, tt27, VDDL 0.4 V | static_low | 138.4 pA |
| first cut, ss27, bracket 0.15 V to 0.35 V | minimum_vddl | 287.6 mV |

## Every step
"""


def test_converged_reference_reads_its_table(tmp_path):
    path = tmp_path / "converged.md"
    path.write_text(REPORT)
    figures = converged.read(path)
    assert figures[("first cut, ss27, VDDL 0.4 V", "delay_rise")] == pytest.approx(121.5e-9, rel=1e-9, abs=0)
    assert figures[("first cut, ss27, VDDL 0.4 V", "energy_rise")] == pytest.approx(89.9e-15, rel=1e-9, abs=0)
    assert figures[("first cut, tt27, VDDL 0.4 V", "static_low")] == pytest.approx(138.4e-12, rel=1e-9, abs=0)
    assert figures[("first cut, ss27, bracket 0.15 V to 0.35 V", "minimum_vddl")] == pytest.approx(0.2876)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("## Reference figures", "## Figures"),
    lambda text: text.replace("121.5 ns", "121.5 weeks"),
    lambda text: text.replace("| 89.9 fJ |", "| 89.9fJ |"),
    lambda text: text.replace("| first cut, tt27, VDDL 0.4 V | static_low |", "| static_low |"),
    lambda text: text.replace("| Point | Figure | Value |", "| Point | Value |"),
    lambda text: text.split("| first cut, ss27, VDDL 0.4 V | delay_rise")[0],
])
def test_converged_reference_refuses_a_garbled_report(tmp_path, change):
    path = tmp_path / "converged.md"
    path.write_text(change(REPORT))
    with pytest.raises(InputError):
        converged.read(path)


def test_converged_reference_must_exist(tmp_path):
    with pytest.raises(InputError, match="tests/converge.py on commit 47a79a3"):
        converged.read(tmp_path / "converged.md")


@pytest.mark.parametrize("predicted,reference,inside", [
    (1.0199, 1.0, True), (1.0201, 1.0, False), (0.9801, 1.0, True), (0.9799, 1.0, False),
    (1.0, 1.0201, True), (1.0, 1.0205, False), (1.0, 0.98, False), (1.0, 0.9805, True)])
def test_move_from_the_reference_either_way(predicted, reference, inside):
    assert (converged.move(predicted, reference) <= converged.LARGEST_MOVE) is inside


@pytest.mark.parametrize("predicted,reference", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (-1.0, 1.0)])
def test_move_needs_positive_figures(predicted, reference):
    with pytest.raises(InputError):
        converged.move(predicted, reference)


# planted bugs: each must make its own comparison fail

PATCHES = [
    ("delay_doubled.patch", "delay"), ("delay_halved.patch", "delay"),
    ("energy_doubled.patch", "energy"), ("energy_halved.patch", "energy"),
    ("static_doubled.patch", "static"), ("static_halved.patch", "static"),
    ("gate_current_doubled.patch", "static, VDDL pin"), ("gate_current_halved.patch", "static, VDDL pin"),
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
        sizes_path, netlist = (NARROW, narrow) if run_name == "narrow" else (SIZES, first_cut_built("build/extracted/level_shifter.spice"))
        return patched(patch, place, sizes_path, netlist, *RUN_POINTS[run_name])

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
    return load_block(SIZES, cards.load(CARDS / f"{corner}.json"), first_cut_built("build/extracted/level_shifter.spice"), kit_root())


@pytest.mark.parametrize("rise, fall", [(1e-6, 3e-6), (3e-6, 1e-6), (2e-6, math.inf), (math.inf, 2e-6)])
def test_conversion_time_takes_the_later_edge(monkeypatch, rise, fall):
    """The sizer's conversion constraint and the minimum VDDL read the slower edge, and a lost one."""
    edges = tuple(SimpleNamespace(conversion=value) for value in (rise, fall))
    monkeypatch.setattr(delay, "delays", lambda shifter, conditions: edges)
    assert minimum.conversion_time(None, None) == max(rise, fall)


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
    assert found.period == pytest.approx(10e-6, rel=1e-12, abs=0) and found.wire == pytest.approx(10e-15, rel=1e-12, abs=0) and found.vddh == 1.2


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


def test_block_current_swaps_drain_and_source():
    """A reverse Vds is the device taken from its other side: Vgs grows by |Vds| and the body bias falls by it."""
    shifter = first_cut()
    device = shifter.devices["MN2"]
    forward = shifter.card.current(device.kind, device.length, device.finger, 0.5, 0.3, device.fingers, 0.1)
    assert shifter.current("MN2", 0.2, -0.3, 0.4) == pytest.approx(-forward, rel=1e-12, abs=0)
    assert shifter.current("MN2", 0.5, 0.3, 0.1) == pytest.approx(forward, rel=1e-12, abs=0)


def test_minimum_refuses_a_bracket_that_does_not_convert():
    shifter = first_cut()
    with pytest.raises(InputError):
        minimum.minimum_vddl(shifter, block.Conditions(vddl=0.4), 0.35, 0.2)
    with pytest.raises(InputError, match="does not convert"):
        minimum.minimum_vddl(shifter, block.Conditions(vddl=0.4), 0.05, 0.1)


# the integrator against closed forms

def test_integrator_ramps_a_capacitor_at_constant_current():
    """10 nA into 5 fF: 2 mV per ns, so 0.6 V after 300 ns."""
    wave = waves.integrate([5e-15], lambda time, values: [10e-9], [0.0], 1e-6, [waves.reaching(0, 0.6, True)])[0]
    assert wave.when(0.6, True) == pytest.approx(300e-9, rel=1e-3)
    assert wave.times[-1] == pytest.approx(300e-9, rel=1e-3) and wave.values[-1] == 0.6


def test_integrator_follows_an_exponential():
    """1 fF discharged through 1 Mohm from 1 V crosses 1/e at 1 ns and 0.1 V at ln 10 ns."""
    wave = waves.integrate([1e-15], lambda time, values: [-values[0] / 1e6], [1.0], 1e-6, [waves.reaching(0, 0.1, False)])[0]
    assert wave.when(math.exp(-1), False) == pytest.approx(1e-9, rel=2e-3)
    assert wave.times[-1] == pytest.approx(math.log(10) * 1e-9, rel=2e-3)


def test_integrator_couples_through_its_matrix():
    """Two 1 fF nodes joined by 1 fF, with 1 nA into the first: the pair charges at 0.5 V/us on 2 fF and
    their difference settles to 1 nA over the 1 fF in series, so the first leads the second."""
    matrix = [[2e-15, -1e-15], [-1e-15, 2e-15]]
    first, second = waves.integrate(matrix, lambda time, values: [1e-9, 0.0], [0.0, 0.0], 1e-6)
    assert first.values[-1] == pytest.approx(2 / 3 * 1e-9 * 1e-6 / 1e-15, rel=1e-3)
    assert second.values[-1] == pytest.approx(1 / 3 * 1e-9 * 1e-6 / 1e-15, rel=1e-3)


def test_integrator_takes_a_first_step_of_a_picosecond():
    asked = []

    def current(time, values):
        asked.append(time)
        return [1e-9]

    waves.integrate([1e-15], current, [0.0], 1e-6)
    assert 0 < min(time for time in asked if time > 0) <= 1.01e-12


@pytest.mark.parametrize("after,end", [(200e-9, math.log(2) * 1e-6), (900e-9, 900e-9)])
def test_integrator_ends_at_an_event_after_a_time(after, end):
    """1 fF charged towards 1 V through 1 us reaches 0.5 V at ln 2 us. A stage that must also wait until a
    given time ends at the later of the two."""
    event = waves.reaching(0, 0.5, True, after=after)
    wave = waves.integrate([1e-15], lambda time, values: [1e-9 * (1 - values[0])], [0.0], 5e-6, [event])[0]
    assert wave.times[-1] == pytest.approx(end, rel=2e-3) and wave.values[-1] >= 0.5


def test_integrator_ends_where_the_event_is_met_at_the_start():
    wave = waves.integrate([1e-15], lambda time, values: [1e-9], [0.05], 1e-6, [waves.reaching(0, 0.1, False)])[0]
    assert wave.times == [0.0] and wave.values == [0.05]


def test_integrator_stops_at_its_evaluation_limit(monkeypatch):
    monkeypatch.setattr(waves, "EVALUATIONS", 50)
    with pytest.raises(ArithmeticError, match="VR amplifier: no event within 50 evaluations"):
        waves.integrate([1e-15], lambda time, values: [1e-12 * math.sin(time * 1e9)], [0.0], 1e-3,
                        [waves.reaching(0, 5.0, True)], name="VR amplifier")


def test_integrator_refuses_currents_that_are_not_numbers():
    with pytest.raises(ArithmeticError, match="OUT: the currents are not finite"):
        waves.integrate([1e-15], lambda time, values: [math.nan], [0.0], 1e-6, name="OUT")


def test_wave_crossings():
    assert waves.Wave([0.0, 1.0], [0.0, 0.5]).when(0.6, True) is None
    assert waves.Wave([0.0, 1.0], [0.0, 0.5]).when(0.25, True) == pytest.approx(0.5)
    assert waves.Wave([0.0, 1.0, 2.0], [1.0, 0.0, 1.0]).when(0.5, True) == pytest.approx(1.5)
    assert waves.Wave([0.0, 1.0, 2.0], [1.0, 0.0, 1.0]).when(0.5, False) == pytest.approx(0.5)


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
    estimated = delay.delays(load_block(SIZES, card, None, kit_root(), lengths_path=first_cut_built("build/gds/level_shifter.wires.json")),
                             conditions)
    for from_extraction, from_estimate in zip(extracted, estimated):
        assert factor(from_estimate.delay, from_extraction.delay) <= AGREEMENT
