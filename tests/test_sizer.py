"""The sizer: its rules on the pair, the held state, the conversion at 0.15 V and the W/8 catch, its search, its
refusals and its output."""

import math
import os
from dataclasses import replace

import pytest

import reference
from conftest import ROOT, built, kit_root, laid_out, run_teal_shift
from teal_shift import cards, sizes, sizer
from teal_shift.cards import AGREEMENT
from teal_shift.equations import block as block_module
from teal_shift.equations import delay, hold, minimum, wiring
from teal_shift.errors import InputError

CARDS = ROOT / "data/devices"
SPEC = ROOT / "spec/level_shifter.toml"
HALF = 5e-6


def context(extracted=None):
    extracted = extracted or built("build/extracted/level_shifter.spice")
    spec = sizer.read_spec(SPEC)
    return sizer.Context(spec, cards.load_all(CARDS, sizer.ALL_CORNERS), wiring.extracted(extracted),
                         wiring.couplings(extracted), kit_root(), block_module.rated_cell(kit_root()))


# the two drawable forms of the pair

@pytest.mark.parametrize("size", [sizes.Size(1.2, 0.13, 1), sizes.Size(2.4, 0.5, 1), sizes.Size(1.2, 0.13, 8),
                                  sizes.Size(4.8, 0.3, 16)])
def test_drawable_pairs(size):
    sizer.pair_form(size)


@pytest.mark.parametrize("size", [sizes.Size(1.19, 0.13, 1), sizes.Size(1.2, 0.13, 2), sizes.Size(1.2, 0.13, 4),
                                  sizes.Size(1.05, 0.13, 7), sizes.Size(1.35, 0.13, 9)])
def test_pairs_without_a_drawable_eighth(size):
    with pytest.raises(InputError, match="no drawable eighth"):
        sizer.pair_form(size)


def test_eighth_divides_the_width_of_one_finger_and_the_count_of_many():
    assert sizer.eighth(sizes.Size(1.2, 0.13, 1)) == sizes.Size(0.15, 0.13, 1)
    assert sizer.eighth(sizes.Size(2.4, 0.3, 8)) == sizes.Size(0.3, 0.3, 1)
    assert sizer.eighth(sizes.Size(4.8, 0.3, 16)) == sizes.Size(0.6, 0.3, 2)


def test_eighth_of_the_sized_pair_is_a_drawn_finger():
    pair = sizes.load(ROOT / "design/level_shifter.sizes.toml").devices["MN1"]
    shrunk = sizer.eighth(pair)
    assert shrunk.w / shrunk.ng >= sizes.MIN_WIDTH - 1e-9
    assert round(shrunk.w / shrunk.ng, 6) in sizer.FINGERS


# the held state

def widened(leaker):
    """The committed design with `leaker` at two fingers, so that the held state it serves holds the better."""
    committed = sizes.load(ROOT / "design/level_shifter.sizes.toml")
    size = committed.devices[leaker]
    return replace(committed, devices=committed.devices | {leaker: sizes.Size(2 * size.w, size.l, 2 * size.ng)})


@pytest.mark.parametrize("leaker, lesser", [("MN11", True), ("MN12", False)])
def test_worst_hold_takes_the_lesser_state(leaker, lesser):
    """MN11 holds VR in the state with OUT low and MN12 holds VF with OUT high, so widening one leaves the
    other state the lesser."""
    shifter = context().block(widened(leaker), "ss-40")
    states = {high: hold.held(shifter, high).derated for high in (False, True)}
    assert states[not lesser] > 1.2 * states[lesser]
    assert sizer.worst_hold(shifter) == states[lesser]


HOLD_CASES = [(corner, share) for corner in sizer.ALL_CORNERS for share in (0.99, 1.01)]


@pytest.mark.parametrize("corner, share", HOLD_CASES)
def test_hold_on_each_side_of_its_margin(monkeypatch, corner, share):
    ratios = dict.fromkeys(sizer.ALL_CORNERS, 2 * sizer.HOLD_MARGIN) | {corner: share * sizer.HOLD_MARGIN}
    monkeypatch.setattr(sizer, "worst_hold", lambda block: ratios[block.card.corner])
    monkeypatch.setattr(sizer, "DELAY_SHARE", 1e-6)
    found = sizer.evaluate(sizer.design_sizes(sizer.START), context())
    if share < 1:
        assert found.failed == f"hold at {corner}"
        assert found.excess == pytest.approx(1 / share, rel=1e-9)
    else:
        assert found.failed == "delay at ss27"
        assert found.hold == ratios


# conversion at VDDL 0.15 V

STRETCH_CASES = [(corner, share) for corner in sizer.SPEC_CORNERS for share in (0.99, 1.01)]


@pytest.mark.parametrize("corner, share", STRETCH_CASES)
def test_stretch_on_each_side_of_its_limit(monkeypatch, corner, share):
    """The committed design with its conversion time at VDDL 0.15 V set as a share of the limit at each corner,
    and every other conversion time from the equations."""
    limit = sizer.STRETCH.period / 2 / sizer.BAND
    shares = dict.fromkeys(sizer.SPEC_CORNERS, 0.5) | {corner: share}
    seen = []
    conversion_time = minimum.conversion_time

    def stretched(block, conditions):
        if conditions.vddl != sizer.STRETCH.vddl:
            return conversion_time(block, conditions)
        seen.append(conditions)
        return shares[block.card.corner] * limit

    monkeypatch.setattr(minimum, "conversion_time", stretched)
    found = sizer.evaluate(sizes.load(ROOT / "design/level_shifter.sizes.toml"), context())
    if share > 1:
        assert found.failed == f"conversion at 0.15 V at {corner}"
        assert found.excess == pytest.approx(share, rel=1e-9)
    else:
        assert not found.failed, found.failed
        assert found.stretch == pytest.approx({name: value * limit for name, value in shares.items()}, rel=1e-9)
    # a 1 kHz toggle at the specification's VDDH and wire
    assert seen and all((conditions.period, conditions.vddh, conditions.wire)
                        == pytest.approx((1e-3, 1.2, 10e-15), rel=1e-9, abs=0) for conditions in seen)


# the W/8 catch

@pytest.mark.parametrize("eighth, caught", [(1.29 * HALF, False), (1.31 * HALF, True)])
def test_catch_on_each_side_of_its_margin(eighth, caught):
    assert sizer.caught(eighth, HALF) is caught


def figures(**summary):
    found = sizer.Figures(area=summary["area"], derated={"ss27": summary["delay"]}, energy={"ss27": summary["energy"]},
                          static={"ss27": summary["static"]}, conversion={"ss27": summary["conversion"]},
                          eighth=summary["eighth"])
    return found


BASE = {"area": 10.0, "delay": 300e-9, "energy": 60e-15, "static": 1e-9, "conversion": 1e-6}


class Seen:
    def __init__(self, entries):
        self.seen = {tuple(sorted(design.items())): (design, found) for design, found in entries}


@pytest.mark.parametrize("worse", ["area", "delay", "energy", "static", "conversion"])
def test_catch_is_never_paid_for_with_a_figure(worse):
    optimum = figures(**BASE, eighth=2e-6)
    other = figures(**(BASE | {worse: BASE[worse] * 1.01}), eighth=7e-6)
    design, swapped = sizer.prefer_catch(Seen([({"a": 1}, optimum), ({"a": 2}, other)]), {"a": 1}, optimum, HALF)
    assert (design, swapped) == ({"a": 1}, False)


def test_catching_design_no_worse_is_preferred():
    optimum = figures(**BASE, eighth=2e-6)
    other = figures(**BASE, eighth=7e-6)
    for order in ([({"a": 1}, optimum), ({"a": 2}, other)], [({"a": 2}, other), ({"a": 1}, optimum)]):
        assert sizer.prefer_catch(Seen(order), {"a": 1}, optimum, HALF) == ({"a": 2}, True)


# search

def test_moves_stay_on_the_cards_and_keep_the_rules():
    for _, moved in sizer.moves(sizer.START):
        for group, (finger, length) in moved.items():
            assert finger in sizer.FINGERS and length in sizer.LENGTHS
        assert moved["pair"][0] == 1.2
        assert moved["diode"][0] <= moved["mirror"][0]
        assert moved["diode"][1] == moved["mirror"][1]
        assert sum(moved[group] != sizer.START[group] for group in moved) in (1, 2)


@pytest.mark.parametrize("count, rounds", [(200, 3), (200, 1), (7, 3), (60, 2)])
def test_candidate_bound_is_kept_over_the_rounds(count, rounds):
    shares = sizer.limits(count, rounds)
    assert len(shares) == rounds
    assert sum(shares) <= count


def test_committed_design_meets_every_constraint():
    """The committed sizes on the extraction that CI has just built meet what the sizer asked of them."""
    sized = sizes.load(ROOT / "design/level_shifter.sizes.toml")
    found = sizer.evaluate(sized, context(), complete=True)
    assert not found.failed, found.failed
    for cell in ("level_shifter", "cross_coupled"):
        assert (ROOT / f"design/{cell}.sizes.toml").read_text().startswith("# Generated by teal-shift size")


def test_rival_wins_at_its_rated_vddl():
    core = sizes.load(ROOT / "design/level_shifter.sizes.toml")
    card = cards.load(CARDS / "tt27.json")
    rival, crossing, contention = sizer.size_rival(core, card)
    assert contention > 1
    assert 0.3 < crossing < 0.4
    assert rival == sizes.load(ROOT / "design/cross_coupled.sizes.toml")


# refusals

def size_in(project, *arguments, environment=None):
    return run_teal_shift(project, "size", "spec/level_shifter.toml", *arguments, environment=environment)


def design_files(project):
    return {path.name: path.read_bytes() for path in (project / "design").iterdir()}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[budget]", "[budget"), "specification spec/level_shifter.toml can't be read"),
    (lambda text: text.replace("delay_ns = 500", ""), "[budget] delay_ns must be a number above 0"),
    (lambda text: text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit 'nokit' is not supported"),
])
def test_bad_specification_is_refused_and_writes_nothing(project_copy, change, message):
    spec = project_copy / "spec/level_shifter.toml"
    spec.write_text(change(spec.read_text()))
    before = design_files(project_copy)
    done = size_in(project_copy)
    assert done.returncode == 2
    assert message in done.stderr
    assert design_files(project_copy) == before
    assert not (project_copy / "build/size").exists()


def test_budget_no_sizing_meets(project_copy):
    spec = project_copy / "spec/level_shifter.toml"
    spec.write_text(spec.read_text().replace("delay_ns = 500", "delay_ns = 50"))
    before = design_files(project_copy)
    done = size_in(project_copy, "--iterations", "6", "--rounds", "1")
    assert done.returncode == 2
    assert "no sizing meets the specification" in done.stderr and "delay at ss27" in done.stderr
    assert design_files(project_copy) == before


def test_sizing_runs_no_simulation(project_copy, tmp_path):
    """A short sizing, with its layout round, where ngspice only records that it was called."""
    fake = tmp_path / "bin"
    fake.mkdir()
    calls = tmp_path / "ngspice_calls"
    (fake / "ngspice").write_text(f'#!/bin/sh\necho "$@" >> {calls}\nexit 1\n')
    (fake / "ngspice").chmod(0o755)
    environment = os.environ | {"PATH": f"{fake}:{os.environ['PATH']}"}
    done = size_in(project_copy, "--iterations", "3", "--rounds", "1", "--start", "design/level_shifter.sizes.toml",
                   environment=environment)
    assert done.returncode == 0, done.stderr[-3000:]
    assert not calls.exists()
    assert (project_copy / "design/level_shifter.sizes.toml").read_text().startswith("# Generated by teal-shift size")
    table = (project_copy / "reports/predictions.csv").read_text().splitlines()
    assert table[1].startswith("corner,vddl_v,delay_rise_ns")
    assert len(table) == 2 + len(sizer.ALL_CORNERS) * len(sizer.POINTS)


def test_start_from_a_design_off_the_grid_is_refused(tmp_path):
    path = tmp_path / "level_shifter.sizes.toml"
    path.write_text((ROOT / "design/level_shifter.sizes.toml").read_text().replace("[device.MNI]\nw = 0.15", "[device.MNI]\nw = 0.45"))
    with pytest.raises(InputError, match="MNI of 0.45"):
        sizer.groups_of(sizes.load(path), path)


def test_start_from_the_committed_design_reads_back_whole():
    committed = sizes.load(ROOT / "design/level_shifter.sizes.toml")
    assert sizer.design_sizes(sizer.groups_of(committed, "design")) == committed


def test_files_are_written_together_or_not_at_all(tmp_path):
    kept = tmp_path / "kept.txt"
    kept.write_text("before")
    blocked = tmp_path / "blocked"
    blocked.write_text("a file where a folder should be")
    with pytest.raises(OSError):
        sizer.write_together({kept: "after", blocked / "inside.txt": "never"})
    assert kept.read_text() == "before"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocked", "kept.txt"]


# the W/8 pair against ngspice

@pytest.fixture(scope="module")
def eighth_pair(tmp_path_factory):
    return laid_out(None, tmp_path_factory.mktemp("eighth"), patch="input_pair_w8.patch")


def test_eighth_conversion_against_ngspice(eighth_pair, tmp_path, predictions):
    """The W/8 pair of the sized design at ss and VDDL 0.35 V, laid out and extracted, against its
    prediction; the delays stand for the conversion times, which follow them within a few ns."""
    netlist = eighth_pair / "build/extracted/level_shifter.spice"
    simulated = reference.transition(netlist, "ss", tmp_path, vddl=0.35)
    found = context(netlist)
    shifter = found.block(sizes.load(eighth_pair / "design/level_shifter.sizes.toml"), "ss27")
    rise, fall = delay.delays(shifter, found.conditions(0.35))
    for name, edge in (("delay_rise", rise), ("delay_fall", fall)):
        ratio = edge.delay / simulated[name]
        predictions("W/8 pair delay", f"sized design, pair at W/8, ss 27 C, VDDL 0.35 V, {name.split('_')[1]}",
                    edge.delay * 1e9, simulated[name] * 1e9, "ns", f"{ratio:.3f}")
        assert 1 / AGREEMENT <= ratio <= AGREEMENT, f"{name}: {edge.delay * 1e9:.0f} ns against {simulated[name] * 1e9:.0f} ns"
    assert max(simulated["delay_rise"], simulated["delay_fall"]) < HALF
    assert math.isfinite(max(rise.conversion, fall.conversion))


def test_drive_that_never_reaches_mid_swing_does_not_convert():
    """At VDDL 0.1 V the rated driver does not take IN through mid-swing within the period, which the
    minimum-VDDL search meets at the bottom of its bracket."""
    found = context()
    shifter = found.block(sizes.load(ROOT / "design/level_shifter.sizes.toml"), "ss27")
    rise, fall = delay.delays(shifter, found.conditions(0.1))
    assert rise.conversion == fall.conversion == math.inf
    assert rise.delay is None and fall.delay is None
    assert "OUT" not in rise.waves and "OUT" not in fall.waves
