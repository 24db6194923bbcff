"""Crossing study: decks at other corners and cells, judged figures, and runs that fail or print nothing never pass."""

import pytest

from teal_shift import crossing, datasheet, kit
from teal_shift.crossing import RIVAL, Point
from teal_shift.errors import InputError

from conftest import ROOT, built

POINT = Point("convert", "fs", 85, {"vddl": 0.35})
SAMPLE = Point("collapse", "sf", -40, {"vddl": 0.4}, sample=7)
CONFIG = ROOT / "signoff/level_shifter.toml"
CORNERS, ROWS, _, _ = datasheet.read_specification(CONFIG)
RATED = CORNERS[0]["params"]


def bench_text(bench="convert"):
    return built(f"build/benches/{bench}.spice").read_text()


def report(results):
    return crossing.table(list(results), results, ROWS, RATED, "abc1234", ["block.spice"])


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


# decks

def test_deck_takes_the_netlist_corner_and_conditions(tmp_path):
    text = crossing.deck(bench_text(), tmp_path / "block.spice", POINT)
    assert ".subckt level_shifter" not in text
    assert ".lib cornerMOSlv.lib mos_fs" in text and "mos_tt" not in text
    lines = text.splitlines()
    assert lines[-4:] == [".temp 85", f".include {tmp_path / 'block.spice'}", ".param vddl=0.35", ".end"]


def test_deck_puts_the_rival_in_place_of_the_core():
    text = crossing.deck(bench_text(), "rival.spice", Point("convert", "ss", 27, {"vddl": 0.4}, RIVAL))
    lines = text.splitlines()
    assert "xdut IN OUT VDDL VDDH 0 cross_coupled" in lines
    assert not any(line.endswith(" level_shifter") or line.startswith(".subckt") for line in lines)


def test_deck_takes_the_sign_off_options():
    given = crossing.options(CONFIG)
    assert "method=gear" in given
    assert f".option {given}" in crossing.deck(bench_text(), "block.spice", POINT, given).splitlines()


def test_deck_of_a_sample_takes_the_mismatch_section_and_its_seed():
    text = crossing.deck(bench_text("collapse"), "block.spice", SAMPLE, crossing.options(CONFIG))
    assert ".lib cornerMOSlv.lib mos_sf_mismatch" in text and "mos_tt" not in text
    assert f".option seed=9007 {crossing.options(CONFIG)}" in text.splitlines()


def test_deck_without_a_corner_line():
    with pytest.raises(InputError, match="no line"):
        crossing.deck(bench_text().replace(".lib cornerMOSlv.lib mos_tt", ""), "block.spice", POINT)


def test_passives_scaled():
    netlist = (".subckt block A B VSS\nX0 A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u\nRw0 A a1 27.1\n"
               "Cw0 a1 VSS 1.5e-16\nc1 B VSS 2f\n* R and C in a comment\n.ends\n")
    lines = crossing.scaled(netlist, 1.2).splitlines()
    assert lines[1] == "X0 A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u"
    assert lines[2:5] == ["Rw0 A a1 32.52", "Cw0 a1 VSS 1.8e-16", "c1 B VSS 2.4e-15"]
    assert lines[5:] == ["* R and C in a comment", ".ends"]
    with pytest.raises(InputError, match="no value"):
        crossing.scaled("Rw0 A a1 {rwire}\n", 0.8)


# points

def test_collapse_drawn_at_the_temperature_ends():
    drawn = [point for point in crossing.POINTS if point.sample]
    corners = {("ss", -40), ("sf", -40), ("fs", -40), ("ff", 85), ("sf", 85), ("fs", 85)}
    assert {(point.process, point.temp) for point in drawn} == corners
    for process, temp in corners:
        numbers = sorted(point.sample for point in drawn if (point.process, point.temp) == (process, temp))
        assert numbers == list(range(1, 41))
    assert all(point.bench == "collapse" and point.cell == crossing.CORE and point.scale == 1 and point.params == {"vddl": 0.4}
               for point in drawn)
    assert len({point.name for point in drawn}) == len(drawn) == 240


def test_seeds_fixed_and_apart_from_signoff():
    seeds = {point.seed for point in crossing.POINTS if point.sample}
    assert seeds == set(range(9001, 9041))
    assert not seeds & set(range(1, 121))
    assert all(point.seed is None for point in crossing.POINTS if not point.sample)


# figures of a run

@pytest.mark.parametrize("output, message", [
    ("out1 = 1.2\n", "printed no wrong_edges"),
    ("wrong_edges         =   failed\n", "ngspice failed"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06\nwrong_edges = 0\n", "ngspice failed"),
    ("Error: unknown subckt: xdut\nwrong_edges = 0\n", "ngspice failed"),
    ("wrong_edges = 1.0.0\n", "printed wrong_edges as"),
    ("wrong_edges = nan\n", "printed wrong_edges as"),
])
def test_run_without_a_figure_fails(output, message):
    with pytest.raises(InputError, match=message):
        crossing.figures(output, POINT)


@pytest.mark.parametrize("output, message", [
    ("spurious = 0\nhigh_min = 1.2\n", "printed no low_max"),
    ("spurious = 0\nlow_max = 1.0.0\nhigh_min = 1.2\n", "printed low_max as"),
    ("spurious = 0\nlow_max = 0.01\nhigh_min = inf\n", "printed high_min as"),
])
def test_sample_without_a_figure_fails(output, message):
    with pytest.raises(InputError, match=message):
        crossing.figures(output, SAMPLE)


def test_garbled_sample_fails_the_study(tmp_path, monkeypatch):
    outputs = {1: "spurious = 0\nlow_max = 0.01\nhigh_min = 1.2\n", 2: "spurious = 0\nlow_max = 0.0.1\nhigh_min = 1.2\n",
               3: "spurious = 0\nhigh_min = 1.2\n"}
    monkeypatch.setattr(crossing.kit, "simulate", lambda folder, deck, kit_root, name: outputs[int(name.rsplit("sample", 1)[1])])
    points = [Point("collapse", "ss", -40, {"vddl": 0.4}, sample=sample) for sample in outputs]
    benches, netlists = built("build/benches/collapse.spice").parent, {"level_shifter": built("build/netlist/level_shifter.spice")}
    with pytest.raises(InputError, match="2 of 3 crossing runs failed") as failed:
        crossing.study(benches, netlists, tmp_path, tmp_path, CONFIG, "abc1234", points=points)
    assert "sample2: the run printed low_max as '0.0.1'" in str(failed.value)
    assert "sample3: the run printed no low_max" in str(failed.value)


# the table

def test_worst_of_unequal_figures_in_either_order():
    cold, hot = Point("transition", "ss", -40, {"vddl": 0.4}), Point("transition", "ff", 85, {"vddl": 0.4})
    figures = {cold: {"delay_ns": 612.0, "energy_fj": 60.0}, hot: {"delay_ns": 9.0, "energy_fj": 80.0}}
    for order in (figures, dict(reversed(figures.items()))):
        text = report(order)
        assert "The worst delay_ns is 612, in transition-ss-40-vddl0.4 (no)." in text
        assert "The worst energy_fj is 80, in transition-ff85-vddl0.4 (yes)." in text


@pytest.mark.parametrize("delay, verdict", [(500.01, "no"), (499.99, "yes")])
def test_delay_either_side_of_its_limit(delay, verdict):
    point = Point("transition", "ss", -40, {"vddl": 0.4})
    assert row(report({point: {"delay_ns": delay, "energy_fj": 60.0}}), point.name).endswith(
        f"| {delay:.4g} | at most 500 (delay_0v4) | {verdict} | 60 | at most 1000 (energy_0v4) | yes |")


def test_limits_only_where_the_specification_sets_them():
    slow, cold = Point("transition", "ss", -40, {"vddl": 0.35}), Point("static", "ss", -40, {"vddl": 0.4})
    warm = Point("static", "ss", 27, {"vddl": 0.4, "cwire": "20f"}, scale=1.2)
    text = report({slow: {"delay_ns": 900.0, "energy_fj": 60.0}, cold: {"current_na": 11.0}, warm: {"current_na": 11.0}})
    assert row(text, slow.name).endswith("| 900 | at most 500, set at vddl 0.4 | not judged | 60 | at most 1000, set at vddl 0.4 | not judged |")
    assert row(text, cold.name).endswith("| 11 | at most 10, set at temp 27, vddl [0.35, 0.4, 1.2] | not judged |")
    assert row(text, warm.name).endswith("| R, C x1.2, wire 20 fF | 11 | at most 10 (static_current) | no |")


def test_minimum_against_the_conversion_rows():
    fast, slow = Point("minimum", "ss", -40, {"period": "10u"}), Point("minimum", "ss", -40, {"period": "1m"})
    text = report({fast: {"vddl_min_mv": 349.0}, slow: {"vddl_min_mv": 151.0}})
    assert row(text, fast.name).endswith("| 349 | at most 350 (converts_0v35) | yes |")
    # the project's own row keeps the stretch figure binding, and is taken ahead of the stretch row
    assert row(text, slow.name).endswith("| 151 | at most 150 (converts_0v15_own) | no |")


def test_lost_edges_listed_where_no_row_judges():
    point = Point("convert", "ss", -40, {"vddl": 0.4})
    text = report({point: {"wrong_edges": 2.0}})
    assert "not judged" in row(text, point.name) and f"- {point.name}: wrong_edges 2" in text


@pytest.mark.parametrize("figures", [None, {}, {"wrong_edges": float("nan")}])
def test_a_missing_or_garbled_run_fails_the_table(figures):
    other = Point("convert", "sf", 85, {"vddl": 0.35})
    results = {other: {"wrong_edges": 0.0}} | ({POINT: figures} if figures is not None else {})
    with pytest.raises(InputError, match=f"no figure for {POINT.name}"):
        crossing.table([other, POINT], results, ROWS, RATED, "abc1234", ["block.spice"])


def drawn(process, temp, figures):
    return {Point("collapse", process, temp, {"vddl": 0.4}, sample=sample): dict(zip(crossing.SAMPLED_FIGURES, values))
            for sample, values in enumerate(figures, 1)}


def test_lost_samples_and_worst_in_either_order():
    cold = drawn("ss", -40, [(0.0, 0.1, 1.2), (1.0, 0.9, 1.1), (1.0, 0.2, 0.4)])
    hot = drawn("ff", 85, [(0.0, 0.01, 1.19), (0.0, 0.02, 1.18)])
    for order in (cold | hot, dict(reversed((cold | hot).items()))):
        text = report(order)
        assert "| ss | -40 | 3 | 2 | 0.9 | 2 | 0.4 | 3 | at most 0 in every sample (collapse_spurious_mc) | no |" in text
        assert "| ff | 85 | 2 | 0 | 0.02 | 2 | 1.18 | 2 | at most 0 in every sample (collapse_spurious_mc) | yes |" in text
        assert "- collapse with mismatch at ss and -40 C: 2 of 3 samples lose the held state (samples 2, 3)" in text


@pytest.mark.parametrize("spurious, verdict", [(1.0, "no"), (0.0, "yes")])
def test_one_lost_sample_is_a_miss(spurious, verdict):
    results = drawn("fs", 85, [(0.0, 0.01, 1.2)] * 39 + [(spurious, 0.7, 1.2)])
    text = report(results)
    assert f"| fs | 85 | 40 | {spurious:g} | 0.7 | 40 | 1.2 | 1 | at most 0 in every sample (collapse_spurious_mc) | {verdict} |" in text
    missed = "- collapse with mismatch at fs and 85 C: 1 of 40 samples lose the held state (sample 40)"
    assert (missed in text) == (verdict == "no")
    assert ("Every judged figure holds" in text) == (verdict == "yes")


def test_a_missing_sample_figure_fails_the_table():
    results = drawn("sf", 85, [(0.0, 0.01, 1.2), (0.0, 0.01, 1.2)])
    missing = next(iter(results))
    del results[missing]["high_min"]
    with pytest.raises(InputError, match=f"no figure for {missing.name} \\(high_min\\)"):
        report(results)


def test_samples_judged_by_the_locked_row_beside_one_of_our_own():
    own = {"name": "collapse_cold_mc", "figure": "collapse.spurious", "max": 0, "at": {"temp": -40}, "corners": ["ss"],
           "samples": 40, "origin": "project"}
    results = drawn("ss", -40, [(0.0, 0.01, 1.2)])
    assert "at most 0 in every sample (collapse_spurious_mc) | yes |" in crossing.table(
        list(results), results, [own, *ROWS], RATED, "abc1234", ["block.spice"])


def test_samples_without_their_row_fail():
    rows = [row for row in ROWS if not (row["figure"] == "collapse.spurious" and row.get("samples"))]
    with pytest.raises(InputError, match="no row of the specification judges every mismatch sample"):
        crossing.table([SAMPLE], {SAMPLE: {"spurious": 0.0, "low_max": 0.01, "high_min": 1.2}}, rows, RATED, "abc1234", ["block.spice"])


def test_rival_saving_per_corner():
    conditions = ("ss", 27, {"vddl": 0.4})
    results = {Point("convert", *conditions, RIVAL): {"wrong_edges": 0.0},
               Point("rival_transition", *conditions, RIVAL): {"delay_ns": 1400.0, "energy_fj": 5000.0},
               Point("transition", *conditions): {"delay_ns": 140.0, "energy_fj": 60.0}}
    assert "| ss | 27 | 0.4 | 0 | 1400 | 140 | 5000 | 60 | 98.8 |" in report(results)


# runs

def test_missing_netlist(tmp_path):
    with pytest.raises(InputError, match="no netlist"):
        crossing.study(ROOT / "build/benches", {"level_shifter": tmp_path / "none.spice"}, tmp_path,
                       kit.kit_path("ihp-sg13g2"), CONFIG, "abc1234")


def test_one_point_on_the_schematic(tmp_path):
    netlists = {"level_shifter": built("build/netlist/level_shifter.spice")}
    text = crossing.study(ROOT / "build/benches", netlists, tmp_path, kit.kit_path("ihp-sg13g2"), CONFIG, "abc1234", points=[POINT])
    assert row(text, POINT.name).endswith("| 0 | at most 0 (converts_0v35) | yes |")


def test_one_sample_on_the_schematic(tmp_path):
    netlists = {"level_shifter": built("build/netlist/level_shifter.spice")}
    text = crossing.study(ROOT / "build/benches", netlists, tmp_path, kit.kit_path("ihp-sg13g2"), CONFIG, "abc1234", points=[SAMPLE])
    assert "| sf | -40 | 1 | 0 |" in text
    assert ".option seed=9007 " in (tmp_path / SAMPLE.name / "deck.spice").read_text()


def test_runs_hold_ngspice_to_one_thread(tmp_path):
    kit.spiceinit(tmp_path, kit.kit_path("ihp-sg13g2"))
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert any(line.startswith("osdi") for line in lines) and lines[-1] == "set num_threads=1"
