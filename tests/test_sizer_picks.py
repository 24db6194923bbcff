"""Every pick of a worst, least or greatest in the sizer, on stand-ins for the equations, and its planted swaps."""

import importlib.util
import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT, patched_package
from teal_shift import sizer

SPEC = {"supply": {"vddh": 1.2, "vddl_min": 0.35, "vddl_max": 1.2}, "load": {"wire_ff": 10}, "input": {"toggle_khz": 100},
        "budget": {"delay_ns": 500, "energy_fj": 1000, "static_na": 10, "area_um2": 250}}
HALF = 5e-6
VDDL_POINTS = (0.35, 0.4, 1.2)

# Each check takes the sizer module to judge, so that the planted swaps below can run the same check on a
# patched copy of the package. The tests run them on the real one.


def limits(module):
    """The limit of each row in s, J or A, as evaluate sets it from SPEC, and the held state's least ratio."""
    return {"delay": module.DELAY_SHARE * 500e-9, "energy": 1000e-15 / module.BAND, "static": 10e-9 / module.BAND,
            "conversion": HALF / module.BAND, "stretch": module.STRETCH.period / 2 / module.BAND,
            "hold": module.HOLD_MARGIN}


def near(expected):
    """pytest.approx on the relative error alone. Its default absolute tolerance of 1e-12 would pass any
    two energies in J."""
    return pytest.approx(expected, rel=1e-9, abs=0)


def context(module, block=None):
    found = module.Context(SPEC, {}, {}, {}, None, {})
    if block is not None:
        found.block = block
    return found


def rotated(values, corners, turn):
    """{corner: value} with `values` turned by `turn` places, so that the worst lands on each corner in turn."""
    return {corner: values[(index + turn) % len(values)] for index, corner in enumerate(corners)}


class Bench:
    """Stand-ins for the equations that evaluate calls. Each figure is set per corner as a share of its limit,
    the edges as (rise, fall) and the held states as (IN low, IN high) at each VDDL point, and all start
    well within their limits. The worst held state with VDDL absent is set as a share of HOLD_MARGIN."""

    def __init__(self, module, monkeypatch):
        self.module, self.limit = module, limits(module)
        corners = module.SPEC_CORNERS
        self.hold = dict.fromkeys(module.ALL_CORNERS, 2.0)
        self.derated = dict.fromkeys(corners, (0.5, 0.6))
        self.delay = dict.fromkeys(corners, (0.3, 0.4))
        self.energy = dict.fromkeys(corners, (0.5, 0.6))
        self.static = {corner: {} for corner in corners}
        self.conversion = dict.fromkeys(corners, 0.5)
        self.stretch = dict.fromkeys(corners, 0.5)
        # shares of the half-period, at 0.35 V and at 0.15 V
        self.cold, self.eighth = 0.5, 0.7
        self.eighth_stretch = dict.fromkeys(corners, 0.8) | {"ss27": 1.4}
        self.calls = []
        monkeypatch.setattr(module, "worst_hold", lambda block: self.hold[block.corner] * module.HOLD_MARGIN)
        monkeypatch.setattr(module.delay, "delays", self.delays)
        monkeypatch.setattr(module.energy, "energies", self.energies)
        monkeypatch.setattr(module.static, "static_current", self.static_current)
        monkeypatch.setattr(module.minimum, "conversion_time", self.conversion_time)
        self.context = context(module, self.block)

    def block(self, sized, corner, mismatch=False):
        return SimpleNamespace(corner=corner, mismatch=mismatch, eighth=sized.devices["MN1"].w < 1.2)

    def delays(self, block, conditions):
        shares = (self.derated if block.mismatch else self.delay)[block.corner]
        return tuple(SimpleNamespace(delay=None if share is None else share * self.limit["delay"]) for share in shares)

    def energies(self, block, conditions, edges):
        return tuple(SimpleNamespace(total=share * self.limit["energy"]) for share in self.energy[block.corner])

    def static_current(self, block, conditions):
        self.calls.append(conditions.vddl)
        shares = self.static[block.corner].get(conditions.vddl, (0.5, 0.6))
        return tuple(SimpleNamespace(total=share * self.limit["static"]) for share in shares)

    def conversion_time(self, block, conditions):
        stretched = conditions.vddl == self.module.STRETCH.vddl
        if stretched and block.eighth:
            return self.eighth_stretch[block.corner] * conditions.period / 2
        if stretched:
            return self.stretch[block.corner] * self.limit["stretch"]
        if block.eighth:
            return self.eighth * HALF
        if block.corner == self.module.COLD:
            return self.cold * HALF
        return self.conversion[block.corner] * self.limit["conversion"]

    def place(self, figure, corner, past):
        """Put `figure` at `corner` a hair past its limit, or a hair within it."""
        module = self.module
        if figure == "hold":
            self.hold[corner] = 0.99 if past else 1.01
            return
        share = 1.01 if past else 0.99
        if figure == "conversion" and corner == module.COLD:
            self.cold = share
        elif figure in ("conversion", "stretch"):
            getattr(self, figure)[corner] = share
        elif figure == "static":
            self.static[corner] = {module.RATED_VDDL: (0.5, 0.6), self.context.vddl_max: (0.5, share)}
        else:
            getattr(self, "derated" if figure == "delay" else figure)[corner] = (0.5, share)

    def evaluate(self, cold="ignore", complete=False):
        return self.module.evaluate(self.module.design_sizes(self.module.START), self.context, cold, complete)


# the two held states with VDDL absent

HOLD_STATES = [(1.5, 2.5), (2.5, 1.5)]


def check_hold_takes_the_lesser_state(module, monkeypatch, low, high):
    """The derated ratios of the states with OUT low and OUT high, the lesser first or last."""
    monkeypatch.setattr(module.hold, "held", lambda block, state: SimpleNamespace(derated=high if state else low))
    assert module.worst_hold(None) == near(1.5)


@pytest.mark.parametrize("low, high", HOLD_STATES)
def test_hold_takes_the_lesser_state(monkeypatch, low, high):
    check_hold_takes_the_lesser_state(sizer, monkeypatch, low, high)


@pytest.mark.parametrize("low, high", [(math.nan, 2.0), (2.0, math.nan)])
def test_garbled_state_fails_the_hold(monkeypatch, low, high):
    """The stand-in of worst_hold is set aside, so that evaluate reads the two states through the real one."""
    worst_hold = sizer.worst_hold
    bench = Bench(sizer, monkeypatch)
    monkeypatch.setattr(sizer, "worst_hold", worst_hold)
    monkeypatch.setattr(sizer.hold, "held", lambda block, state: SimpleNamespace(derated=high if state else low))
    assert math.isnan(sizer.worst_hold(None))
    assert bench.evaluate().failed == "hold at tt27"


# the edges of the delay and the energy

EDGES = [(100e-9, 200e-9, 200e-9), (200e-9, 100e-9, 200e-9), (None, 100e-9, math.inf), (100e-9, None, math.inf)]


def check_latest_takes_the_slower_edge(module, monkeypatch, rise, fall, expected):
    assert module.latest([SimpleNamespace(delay=rise), SimpleNamespace(delay=fall)]) == expected


@pytest.mark.parametrize("rise, fall, expected", EDGES)
def test_latest_takes_the_slower_edge(monkeypatch, rise, fall, expected):
    check_latest_takes_the_slower_edge(sizer, monkeypatch, rise, fall, expected)


ORDERS = [(1,), (-1,)]


def check_evaluate_takes_the_worse_edge_and_state(module, monkeypatch, order):
    """Each corner's edges, and its held states at every VDDL point, in the given order, with the worse one
    first at some corners and last at others."""
    bench = Bench(module, monkeypatch)
    pairs = dict(zip(module.SPEC_CORNERS, ((0.3, 0.8), (0.7, 0.2), (0.4, 0.6))))
    for corner, pair in pairs.items():
        pair = pair[::order]
        bench.derated[corner] = bench.energy[corner] = pair
        bench.delay[corner] = tuple(share / 2 for share in pair)
        bench.static[corner] = dict.fromkeys(VDDL_POINTS, pair)
    found = bench.evaluate()
    assert not found.failed, found.failed
    worst = dict(zip(module.SPEC_CORNERS, (0.8, 0.7, 0.6)))
    for figure in ("derated", "energy", "static"):
        limit = bench.limit["delay" if figure == "derated" else figure]
        assert getattr(found, figure) == near({corner: share * limit for corner, share in worst.items()}), figure
    assert found.delay == near({corner: share / 2 * bench.limit["delay"] for corner, share in worst.items()})


@pytest.mark.parametrize("order", [1, -1])
def test_evaluate_takes_the_worse_edge_and_state(monkeypatch, order):
    check_evaluate_takes_the_worse_edge_and_state(sizer, monkeypatch, order)


# the held states and VDDL points of the static current

STATIC_CASES = [(point, order) for point in VDDL_POINTS for order in (1, -1)]


def check_static_takes_the_larger_state_at_the_worst_point(module, monkeypatch, point, order):
    bench = Bench(module, monkeypatch)
    bench.static["ff27"] = dict.fromkeys(VDDL_POINTS, (0.2, 0.3)[::order]) | {point: (0.4, 0.9)[::order]}
    found = module.static_worst(bench.block(module.design_sizes(module.START), "ff27"), bench.context)
    assert found == near(0.9 * bench.limit["static"])
    assert sorted(bench.calls) == list(VDDL_POINTS)


@pytest.mark.parametrize("point, order", STATIC_CASES)
def test_static_takes_the_larger_state_at_the_worst_point(monkeypatch, point, order):
    check_static_takes_the_larger_state_at_the_worst_point(sizer, monkeypatch, point, order)


# the corners of each constraint in evaluate

FAILURES = {"hold": "hold at {}", "delay": "delay at {}", "energy": "energy at {}", "static": "static current at {}",
            "conversion": "conversion at 0.35 V at {}", "stretch": "conversion at 0.15 V at {}"}
CORNER_CASES = [(figure, corner, past)
                for figure, corners in (("hold", sizer.ALL_CORNERS), ("delay", sizer.SPEC_CORNERS),
                                        ("energy", sizer.SPEC_CORNERS), ("static", sizer.SPEC_CORNERS),
                                        ("conversion", sizer.SPEC_CORNERS + (sizer.COLD,)), ("stretch", sizer.SPEC_CORNERS))
                for corner in corners for past in (True, False)]


def check_each_corner_is_judged(module, monkeypatch, figure, corner, past):
    """One corner a hair past the limit, or a hair within it, and the figure a hair within at the others."""
    bench = Bench(module, monkeypatch)
    for other in (module.ALL_CORNERS if figure == "hold" else module.SPEC_CORNERS):
        bench.place(figure, other, False)
    bench.place(figure, corner, past)
    found = bench.evaluate("require" if figure == "conversion" and corner == module.COLD else "ignore")
    assert found.failed == (FAILURES[figure].format(corner) if past else "")
    if past:
        assert found.excess == near(1 / 0.99 if figure == "hold" else 1.01)


@pytest.mark.parametrize("figure, corner, past", CORNER_CASES)
def test_each_corner_is_judged(monkeypatch, figure, corner, past):
    check_each_corner_is_judged(sizer, monkeypatch, figure, corner, past)


def test_cold_conversion_is_measured_but_not_judged_unless_required(monkeypatch):
    bench = Bench(sizer, monkeypatch)
    bench.place("conversion", sizer.COLD, True)
    assert math.isnan(bench.evaluate("ignore").cold)
    found = bench.evaluate("measure")
    assert not found.failed and found.cold == near(1.01 * HALF)


def test_eighth_is_held_at_0v15_in_a_complete_evaluation(monkeypatch):
    bench = Bench(sizer, monkeypatch)
    assert bench.evaluate().eighth_stretch == {}
    found = bench.evaluate(complete=True)
    assert sorted(found.eighth_stretch) == ["ss27", "tt27"]
    assert found.eighth_stretch == near({corner: bench.eighth_stretch[corner] * 0.5e-3 for corner in ("tt27", "ss27")})
    assert found.eighth == near(0.7 * HALF)


# the first failure of a complete evaluation

FIRST_FAILURES = [(("energy", "ss27"), ("static", "ff27"), "energy at ss27"),
                  (("static", "ss27"), ("energy", "ff27"), "static current at ss27"),
                  (("delay", "ff27"), ("hold", "ff85"), "hold at ff85"),
                  (("hold", "tt27"), ("delay", "ss27"), "hold at tt27"),
                  (("stretch", "ss27"), ("conversion", "ff27"), "conversion at 0.35 V at ff27")]


def check_first_failure_is_kept(module, monkeypatch, first, second, expected):
    bench = Bench(module, monkeypatch)
    bench.place(*first, True)
    bench.place(*second, True)
    found = bench.evaluate(complete=True)
    assert found.failed == expected
    assert not math.isnan(found.eighth)


@pytest.mark.parametrize("first, second, expected", FIRST_FAILURES)
def test_first_failure_is_kept(monkeypatch, first, second, expected):
    check_first_failure_is_kept(sizer, monkeypatch, first, second, expected)


# how far a failed design got

STOPS = [("hold", "tt27"), ("hold", "ss-40"), ("hold", "ff85"), ("delay", "ff27"), ("conversion", "ff27"),
         ("stretch", "ss27"), ("stretch", "ff27")]


def test_progress_counts_every_constraint_reached(monkeypatch):
    """Each design of STOPS is stopped later in evaluate than the one before, so it must count as nearer."""
    reached = []
    for figure, corner in STOPS:
        bench = Bench(sizer, monkeypatch)
        bench.place(figure, corner, True)
        found = bench.evaluate()
        assert found.failed == FAILURES[figure].format(corner)
        reached.append(sizer.progress(found)[0])
    assert all(later < earlier for earlier, later in zip(reached, reached[1:])), reached


# missing and garbled figures

def test_lost_edge_fails_the_delay(monkeypatch):
    for edges in ((None, 0.5), (0.5, None)):
        bench = Bench(sizer, monkeypatch)
        bench.derated["tt27"] = edges
        assert bench.evaluate().failed == "delay at tt27"


def test_picks_of_nothing_are_refused(monkeypatch):
    with pytest.raises(ValueError):
        sizer.latest([])
    with pytest.raises(ValueError):
        sizer.Figures().summary()
    with pytest.raises(ValueError):
        sizer.margins(sizer.Figures(), SPEC, 100.0)
    bench = Bench(sizer, monkeypatch)
    monkeypatch.setattr(sizer.static, "static_current", lambda block, conditions: ())
    with pytest.raises(ValueError):
        sizer.static_worst(bench.block(sizer.design_sizes(sizer.START), "tt27"), bench.context)


# A NaN figure at tt27, as (figure, edge or held state that holds it), must fail its constraint rather
# than meet every limit as a comparison that NaN never passes would let it.
GARBLED = [("hold", None), ("delay", 0), ("delay", 1), ("energy", 0), ("energy", 1), ("static", 0), ("static", 1),
           ("conversion", None), ("stretch", None)]


@pytest.mark.parametrize("figure, place", GARBLED)
def test_garbled_figure_fails_its_constraint(monkeypatch, figure, place):
    bench = Bench(sizer, monkeypatch)
    garbled = [0.5, 0.5]
    if place is not None:
        garbled[place] = math.nan
    if figure in ("hold", "conversion", "stretch"):
        getattr(bench, figure)["tt27"] = math.nan
    elif figure == "static":
        bench.static["tt27"] = dict.fromkeys(VDDL_POINTS, tuple(garbled))
    else:
        getattr(bench, "derated" if figure == "delay" else figure)["tt27"] = tuple(garbled)
    assert bench.evaluate().failed


# the worst corner of the figures

SUMMARY_CASES = [(figure, turn) for figure in ("delay", "energy", "static", "conversion") for turn in range(3)]
SPREAD = (0.2, 0.9, 0.5)


def check_summary_takes_the_worst_corner(module, monkeypatch, figure, turn):
    spread = rotated(SPREAD, module.SPEC_CORNERS, turn)
    plain = dict.fromkeys(module.SPEC_CORNERS, 0.1)
    names = {"delay": "derated", "energy": "energy", "static": "static", "conversion": "conversion"}
    found = module.Figures(area=10.0, **{field: spread if name == figure else plain for name, field in names.items()})
    summary = found.summary()
    assert summary[figure] == 0.9
    assert summary["energy"] == found.worst_energy == (0.9 if figure == "energy" else 0.1)
    assert summary["area"] == 10.0


@pytest.mark.parametrize("figure, turn", SUMMARY_CASES)
def test_summary_takes_the_worst_corner(monkeypatch, figure, turn):
    check_summary_takes_the_worst_corner(sizer, monkeypatch, figure, turn)


# the rows of the report

MARGIN_CASES = [(turn, share) for turn in range(5) for share in (0.9, 1.05)]
# the rows of margins() whose larger figure is worse, as (field of Figures, key of limits)
TIMED_ROWS = (("derated", "delay"), ("energy", "energy"), ("static", "static"), ("conversion", "conversion"),
              ("stretch", "stretch"))


def check_margins_take_the_worst_corner(module, monkeypatch, turn, share):
    """The worst at `share` of each limit, on a different corner each turn; past the limit for a share above 1.
    The held state is worst at its least ratio, (2 - share) times its margin."""
    limit = limits(module)
    corners = module.SPEC_CORNERS
    hold = [ratio * limit["hold"] for ratio in (2.0, 2 - share, 1.6, 1.8, 2.2)]
    found = module.Figures(**{name: rotated((0.2 * limit[key], share * limit[key], 0.5 * limit[key]), corners, turn)
                              for name, key in TIMED_ROWS},
                           hold=rotated(hold, module.ALL_CORNERS, turn))
    rows = module.margins(found, SPEC, 250 * share)
    # rotated puts the worst, each spread's second value, on corner (1 - turn) mod n
    expected = ([corners[(1 - turn) % len(corners)]] * len(TIMED_ROWS)
                + [module.ALL_CORNERS[(1 - turn) % len(module.ALL_CORNERS)], "layout"])
    assert [row[3] for row in rows] == expected
    assert [row[4] for row in rows] == near([1 - share] * 7)


@pytest.mark.parametrize("turn, share", MARGIN_CASES)
def test_margins_take_the_worst_corner(monkeypatch, turn, share):
    check_margins_take_the_worst_corner(sizer, monkeypatch, turn, share)


def margined(module, margins):
    """Final figures whose seven rows of margins() have the given margins, each worst at tt27 but the area."""
    limit = limits(module)

    def spread(worst):
        return {"ss27": 0.5 * worst, "tt27": worst, "ff27": 0.7 * worst}

    figures = {name: spread((1 - margin) * limit[key]) for (name, key), margin in zip(TIMED_ROWS, margins)}
    ratio = limit["hold"] * (1 + margins[5])
    return module.Figures(area=10.0, hold={"tt27": ratio, "ss27": 2 * ratio, "ff27": 1.5 * ratio, "ss-40": 1.1 * ratio,
                                           "ff85": 1.2 * ratio},
                          delay=figures["derated"], cold=0.5 * HALF, eighth=0.7 * HALF,
                          eighth_stretch={"tt27": 0.8 * 0.5e-3, "ss27": 1.4 * 0.5e-3}, **figures)


def holds(module):
    """Both held states at every corner, each current in A."""
    return {corner: [module.hold.Hold(output, mirrored=1e-15, gate=2e-15, reset=3e-15, leaker=4e-15, spread=0.2)
                     for output in ("VR", "VF")] for corner in module.ALL_CORNERS}


def report(module, final, last, area):
    sized = module.design_sizes(module.START)
    result = module.Result(design=dict(module.START), figures=last, swapped=False, spent=5, refused={}, cold="ignore")
    history = [module.Round(1, dict(module.START), 100.0, last, 5)]
    return module.report_text(SPEC, sized, result, history, final, dict.fromkeys(module.ALL_CORNERS, 0.3), holds(module),
                              area, sized, 0.35, 1.2, 1.0, 2.0)


BINDING_CASES = [(row,) for row in range(7)]


def check_report_binds_the_least_margin(module, monkeypatch, binding):
    margins = [0.5] * 7
    margins[binding] = 0.1
    final = margined(module, margins)
    area = 250 * (1 - margins[6])
    name = module.margins(final, SPEC, area)[binding][0].split(" (")[0]
    corner = {6: "layout"}.get(binding, "tt27")
    text = report(module, final, final, area)
    assert f"The binding constraint is the {name}, with 10.0 % left at {corner}." in text


@pytest.mark.parametrize("binding", range(7))
def test_report_binds_the_least_margin(monkeypatch, binding):
    check_report_binds_the_least_margin(sizer, monkeypatch, binding)


def check_report_tables_take_the_worst_corner(module, monkeypatch):
    """The rounds and the moves of the last round to the final layout, whose worst figures are all at tt27."""
    limit = limits(module)
    text = report(module, margined(module, [0.5] * 7), margined(module, [0.6] * 7), 100.0)
    lines = text.splitlines()
    assert f"| 1 | 5 | 100.0 | {0.4 * limit['delay'] * 1e9:.1f} | {0.4 * limit['energy'] * 1e15:.1f} | 3500 |" in lines
    for name, key, scale in (("derated delay", "delay", 1e9), ("energy", "energy", 1e15), ("static current", "static", 1e9),
                             ("conversion at 0.35 V", "conversion", 1e9)):
        before, after = 0.4 * limit[key] * scale, 0.5 * limit[key] * scale
        assert f"| {name} | {before:.4g} | {after:.4g} | +25.00 % |" in lines, name


def test_report_tables_take_the_worst_corner(monkeypatch):
    check_report_tables_take_the_worst_corner(sizer, monkeypatch)


def test_report_tables_of_the_eighth_at_0v15_and_the_held_states():
    """A W/8 conversion time of 1.4 half-periods at 0.15 V is a catch and one of 0.8 is not, and each corner
    lists both held states, whose outflow of 7 fA over an inflow of 3 fA is a ratio of 2.33."""
    lines = report(sizer, margined(sizer, [0.5] * 7), margined(sizer, [0.5] * 7), 100.0).splitlines()
    assert "| tt27 | 400.0 | no |" in lines and "| ss27 | 700.0 | yes |" in lines
    for corner in sizer.ALL_CORNERS:
        for output in ("VR", "VF"):
            assert any(line.startswith(f"| {corner} | {output} | 1 | 2 | 3 | 4 | 2.33 |") for line in lines), (corner, output)


# the failed corner in words

@pytest.mark.parametrize("failed, expected", [
    ("delay at ss27", "400.0 ns with the mismatch derate"), ("delay at tt27", "350.0 ns with the mismatch derate"),
    ("conversion at 0.35 V at ss27", "4000 ns against 3759 ns"), ("conversion at 0.35 V at tt27", "2000 ns against 3759 ns"),
    ("conversion at 0.35 V at ss-40", "6000 ns against 3759 ns"),
    ("conversion at 0.15 V at ss27", "400000 ns against 375940 ns"), ("conversion at 0.15 V at tt27", "200000 ns against"),
    ("hold at tt27", "a derated ratio of 1.20 against 1.33"), ("hold at ss-40", "a derated ratio of 0.90 against 1.33"),
])
def test_failure_is_described_at_its_own_corner(failed, expected):
    found = sizer.Figures(derated={"ss27": 400e-9, "tt27": 350e-9}, conversion={"ss27": 4e-6, "tt27": 2e-6}, cold=6e-6,
                          stretch={"ss27": 400e-6, "tt27": 200e-6}, hold={"ss27": 4.0, "tt27": 1.2, "ss-40": 0.9})
    assert sizer.describe(found, failed, context(sizer)).startswith(expected)


# the W/8 catch against the worst corners

class Seen:
    def __init__(self, entries):
        self.seen = {tuple(sorted(design.items())): (design, found) for design, found in entries}


BASE = {"delay": 300e-9, "energy": 60e-15, "static": 1e-9, "conversion": 1e-6}


def catching(module, eighth, area=10.0, **shares):
    """Figures at the three corners of the specification, each figure BASE times its shares, 1 where not given."""
    names = {"delay": "derated", "energy": "energy", "static": "static", "conversion": "conversion"}
    return module.Figures(area=area, eighth=eighth, **{
        names[figure]: dict(zip(module.SPEC_CORNERS, (value * share for share in shares.get(figure, (1, 1, 1)))))
        for figure, value in BASE.items()})


CATCH_CORNERS = [(figure, shares, taken) for figure in BASE for shares, taken in (((0.5, 0.62, 0.2), False),
                                                                                    ((0.58, 0.58, 0.58), True))]


def check_catch_compares_worst_corners(module, monkeypatch, figure, shares, taken):
    """The optimum at (0.6, 0.4, 0.2) of BASE over the corners; the catching design is judged on its worst
    corner against the optimum's, whatever its other corners."""
    optimum = catching(module, 2e-6, **{figure: (0.6, 0.4, 0.2)})
    other = catching(module, 7e-6, **{figure: shares})
    picked = module.prefer_catch(Seen([({"a": 1}, optimum), ({"a": 2}, other)]), {"a": 1}, optimum, HALF)
    assert picked == (({"a": 2}, True) if taken else ({"a": 1}, False))


@pytest.mark.parametrize("figure, shares, taken", CATCH_CORNERS)
def test_catch_compares_worst_corners(monkeypatch, figure, shares, taken):
    check_catch_compares_worst_corners(sizer, monkeypatch, figure, shares, taken)


CATCH_BETTER = [(figure,) for figure in (*BASE, "area")]


def check_catch_taken_when_better(module, monkeypatch, figure):
    optimum = catching(module, 2e-6)
    other = catching(module, 7e-6, area=9.9) if figure == "area" else catching(module, 7e-6, **{figure: (0.99,) * 3})
    for order in ([({"a": 1}, optimum), ({"a": 2}, other)], [({"a": 2}, other), ({"a": 1}, optimum)]):
        assert module.prefer_catch(Seen(order), {"a": 1}, optimum, HALF) == ({"a": 2}, True)


@pytest.mark.parametrize("figure", (*BASE, "area"))
def test_catch_taken_when_better(monkeypatch, figure):
    check_catch_taken_when_better(sizer, monkeypatch, figure)


def test_catch_never_taken_from_a_failed_design():
    optimum = catching(sizer, 2e-6)
    other = catching(sizer, 7e-6, area=9.0)
    other.failed = "static current at ff27"
    assert sizer.prefer_catch(Seen([({"a": 2}, other)]), {"a": 1}, optimum, HALF) == ({"a": 1}, False)


# the least of the search

def landscape(module, monkeypatch, cold=None, failing=None):
    """Stand in for evaluate with figures that depend on the design only through its drawn area, the cold
    crossing `cold(design)` and a failing constraint `failing(design)` as (name, excess). The W/8 fault is
    never caught, and a required cold crossing is judged against the half-period."""
    def evaluate(sized, found_context, cold_use="ignore", complete=False):
        design = {group: (sized.devices[names[0]].w, sized.devices[names[0]].l) for group, names in module.GROUPS.items()}
        corners = module.SPEC_CORNERS
        found = module.Figures(area=module.active_area(sized), hold=dict.fromkeys(module.ALL_CORNERS, 2.0),
                               derated=dict.fromkeys(corners, 100e-9), delay=dict.fromkeys(corners, 80e-9),
                               energy=dict.fromkeys(corners, 60e-15), static=dict.fromkeys(corners, 1e-9),
                               conversion=dict.fromkeys(corners, 1e-6), stretch=dict.fromkeys(corners, 100e-6),
                               cold=cold(design) if cold else 1e-6, eighth=1e-6)
        found.failed, found.excess = failing(design) if failing else ("", 0.0)
        if not found.failed and cold_use == "require" and found.cold > HALF:
            found.failed, found.excess = "conversion at 0.35 V at ss-40", found.cold / HALF
        return found

    monkeypatch.setattr(module, "evaluate", evaluate)
    return context(module)


def drawn(module, design):
    return module.active_area(module.design_sizes(design))


def check_search_keeps_the_least_cost(module, monkeypatch):
    result = module.size_core(landscape(module, monkeypatch), module.START, 1000)
    assert result.spent < 1000
    assert drawn(module, result.design) < drawn(module, module.START)
    assert all(drawn(module, moved) >= drawn(module, result.design) for _, moved in module.moves(result.design))


def test_search_keeps_the_least_cost(monkeypatch):
    check_search_keeps_the_least_cost(sizer, monkeypatch)


def check_cold_probe_keeps_the_faster_crossing(module, monkeypatch):
    """The cold crossing falls as MPO widens, and reaches the half-period only at the widest finger."""
    found = landscape(module, monkeypatch, cold=lambda design: 4.2e-6 / design["output_p"][0])
    result = module.size_core(found, module.START, 1000)
    assert result.cold == "require"
    assert result.design["output_p"][0] == 1.2 and result.figures.cold <= HALF


def test_cold_probe_keeps_the_faster_crossing(monkeypatch):
    check_cold_probe_keeps_the_faster_crossing(sizer, monkeypatch)


def check_repair_moves_towards_the_constraints(module, monkeypatch):
    """The start fails the delay until the keepers are 0.5 um long, by less the longer they are."""
    def failing(design):
        length = design["keeper"][1]
        return ("delay at ss27", 0.5 / length) if length < 0.5 else ("", 0.0)

    try:
        result = module.size_core(landscape(module, monkeypatch, failing=failing), module.START, 1000)
    except module.InputError as error:
        pytest.fail(f"the repair found no design that meets every constraint: {error}")
    assert result.design["keeper"][1] >= 0.5 and not result.figures.failed


def test_repair_moves_towards_the_constraints(monkeypatch):
    check_repair_moves_towards_the_constraints(sizer, monkeypatch)


# the rival's pull-down and pull-up

# (pull-down, pull-up) as (finger, length); "first" and "last" are the first and last pair that the rival's
# search tries, "wide" comes before "narrow", and "loser" never out-pulls its pull-up
RIVALS = {"first": ((0.15, 0.13), (0.15, 0.13)), "last": ((1.2, 1.0), (1.2, 1.0)), "wide": ((0.15, 0.13), (1.2, 1.0)),
          "narrow": ((0.3, 0.13), (0.15, 0.13)), "loser": ((0.3, 0.3), (0.3, 0.3))}
# crossing VDDL in V by name, 0.4 V for the rest, and the pair that must be taken; the last four tie once
# rounded to 0.1 mV, so the smaller area decides
RIVAL_CASES = [({"first": 0.30, "last": 0.32, "loser": 0.2}, "first"), ({"first": 0.32, "last": 0.30, "loser": 0.2}, "last"),
               ({"wide": 0.35012, "narrow": 0.35014}, "narrow"), ({"wide": 0.35014, "narrow": 0.35012}, "narrow"),
               ({"first": 0.35014, "last": 0.35012}, "first"), ({"first": 0.35012, "last": 0.35014}, "first")]


def rival_stubs(module, monkeypatch, crossings, ratio=1.5):
    pairs = {name: tuple(module.sizes.Size(*size) for size in pair) for name, pair in RIVALS.items()}
    by_pair = {pairs[name]: value for name, value in crossings.items()}
    monkeypatch.setattr(module.rival, "crossing_ratio", lambda card, down, up, vddl, vddh:
                        module.RIVAL_MARGIN if (down, up) == pairs["loser"] else ratio)
    monkeypatch.setattr(module.rival, "crossing_vddl", lambda card, down, up, vddh: by_pair.get((down, up), 0.4))
    return pairs


def check_rival_takes_the_lowest_crossing(module, monkeypatch, crossings, expected):
    pairs = rival_stubs(module, monkeypatch, crossings)
    rival, crossing, contention = module.size_rival(module.design_sizes(module.START), SimpleNamespace(vddh=1.2))
    assert (rival.devices["MN1"], rival.devices["MP1"]) == pairs[expected]
    assert crossing == crossings[expected] and contention == 1.5


@pytest.mark.parametrize("crossings, expected", RIVAL_CASES)
def test_rival_takes_the_lowest_crossing(monkeypatch, crossings, expected):
    check_rival_takes_the_lowest_crossing(sizer, monkeypatch, crossings, expected)


def test_rival_needs_a_pull_down_that_wins(monkeypatch):
    rival_stubs(sizer, monkeypatch, {}, ratio=sizer.RIVAL_MARGIN)
    with pytest.raises(sizer.InputError, match="no pull-down of the rival out-pulls"):
        sizer.size_rival(sizer.design_sizes(sizer.START), SimpleNamespace(vddh=1.2))
    rival_stubs(sizer, monkeypatch, {}, ratio=sizer.RIVAL_MARGIN * 1.001)
    _, _, contention = sizer.size_rival(sizer.design_sizes(sizer.START), SimpleNamespace(vddh=1.2))
    assert contention == sizer.RIVAL_MARGIN * 1.001


# the candidates of each layout round

LIMIT_CASES = [(200, 3, [120, 40, 40]), (60, 3, [30, 15, 15]), (200, 1, [200]), (7, 3, [3, 2, 2])]


def check_limits_share_the_candidates(module, monkeypatch, count, rounds, expected):
    assert module.limits(count, rounds) == expected


@pytest.mark.parametrize("count, rounds, expected", LIMIT_CASES)
def test_limits_share_the_candidates(monkeypatch, count, rounds, expected):
    check_limits_share_the_candidates(sizer, monkeypatch, count, rounds, expected)


# planted swaps

# patch under tests/faults: (the check that must fail on it, that check's cases)
PLANTED = {
    "sizer_hold_better_state.patch": (check_hold_takes_the_lesser_state, HOLD_STATES),
    "sizer_delay_faster_edge.patch": (check_latest_takes_the_slower_edge, EDGES),
    "sizer_energy_lower_edge.patch": (check_evaluate_takes_the_worse_edge_and_state, ORDERS),
    "sizer_static_lower_state.patch": (check_static_takes_the_larger_state_at_the_worst_point, STATIC_CASES),
    "sizer_static_best_point.patch": (check_static_takes_the_larger_state_at_the_worst_point, STATIC_CASES),
    "sizer_hold_last_corner.patch": (check_each_corner_is_judged, CORNER_CASES),
    "sizer_delay_last_corner.patch": (check_each_corner_is_judged, CORNER_CASES),
    "sizer_figures_last_corner.patch": (check_each_corner_is_judged, CORNER_CASES),
    "sizer_stretch_last_corner.patch": (check_each_corner_is_judged, CORNER_CASES),
    "sizer_failure_last.patch": (check_first_failure_is_kept, FIRST_FAILURES),
    "sizer_summary_delay_best.patch": (check_summary_takes_the_worst_corner, SUMMARY_CASES),
    "sizer_worst_energy_best.patch": (check_summary_takes_the_worst_corner, SUMMARY_CASES),
    "sizer_summary_static_best.patch": (check_summary_takes_the_worst_corner, SUMMARY_CASES),
    "sizer_summary_conversion_best.patch": (check_summary_takes_the_worst_corner, SUMMARY_CASES),
    "sizer_margin_best_corner.patch": (check_margins_take_the_worst_corner, MARGIN_CASES),
    "sizer_margin_hold_best_corner.patch": (check_margins_take_the_worst_corner, MARGIN_CASES),
    "sizer_binding_most_margin.patch": (check_report_binds_the_least_margin, BINDING_CASES),
    "sizer_catch_no_better.patch": (check_catch_taken_when_better, CATCH_BETTER),
    "sizer_search_climbs.patch": (check_search_keeps_the_least_cost, [()]),
    "sizer_cold_probe_climbs.patch": (check_cold_probe_keeps_the_faster_crossing, [()]),
    "sizer_repair_climbs.patch": (check_repair_moves_towards_the_constraints, [()]),
    "sizer_rival_highest_crossing.patch": (check_rival_takes_the_lowest_crossing, RIVAL_CASES),
    "sizer_limits_smaller_share.patch": (check_limits_share_the_candidates, LIMIT_CASES),
}
# checks that no planted swap is aimed at, run on the copies as well
OTHER_CHECKS = [(check_catch_compares_worst_corners, CATCH_CORNERS), (check_report_tables_take_the_worst_corner, [()])]


def load_sizer(root, name):
    """The sizer of the teal_shift package under `root`, imported as package `name` beside the real one."""
    folder = Path(root) / "teal_shift"
    spec = importlib.util.spec_from_file_location(name, folder / "__init__.py", submodule_search_locations=[str(folder)])
    package = importlib.util.module_from_spec(spec)
    sys.modules[name] = package
    spec.loader.exec_module(package)
    return importlib.import_module(f"{name}.sizer")


@pytest.fixture
def loaded():
    names = []

    def load(root, name):
        names.append(name)
        return load_sizer(root, name)

    yield load
    for key in [key for key in sys.modules if key.split(".")[0] in names]:
        del sys.modules[key]


def failing_cases(module, check, cases):
    found = []
    for case in cases:
        with pytest.MonkeyPatch.context() as monkeypatch:
            try:
                check(module, monkeypatch, *case)
            except (AssertionError, pytest.fail.Exception):
                found.append(case)
    return found


def test_every_sizer_patch_is_planted():
    assert sorted(path.name for path in (ROOT / "tests/faults").glob("sizer_*.patch")) == sorted(PLANTED)


def test_copy_without_a_patch_passes_every_check(tmp_path, loaded):
    copy = tmp_path / "unpatched"
    shutil.copytree(ROOT / "teal_shift", copy / "teal_shift", ignore=shutil.ignore_patterns("__pycache__"))
    module = loaded(copy, "unpatched_teal_shift")
    assert Path(module.__file__).is_relative_to(copy)
    checks = {check.__name__: (check, cases) for check, cases in [*PLANTED.values(), *OTHER_CHECKS]}
    failed = {name: failing_cases(module, check, cases) for name, (check, cases) in checks.items()}
    assert not any(failed.values()), failed


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_planted_swap_is_caught(patch, tmp_path, loaded):
    module = loaded(patched_package(patch, tmp_path), f"planted_{Path(patch).stem}")
    check, cases = PLANTED[patch]
    assert failing_cases(module, check, cases), f"{patch} passes every case of {check.__name__}"
