"""Crossing study: decks at other corners, and runs that fail or print nothing never pass."""

import pytest

from teal_shift import crossing, kit
from teal_shift.crossing import Point
from teal_shift.errors import InputError

from conftest import ROOT, built

POINT = Point("convert", "wrong_edges", "fs", 85, {"vddl": 0.35})
CONFIG = ROOT / "signoff/level_shifter.toml"


def bench_text():
    return built("build/benches/convert.spice").read_text()


def test_deck_takes_the_netlist_corner_and_conditions(tmp_path):
    text = crossing.deck(bench_text(), tmp_path / "block.spice", POINT)
    assert ".subckt level_shifter" not in text
    assert ".lib cornerMOSlv.lib mos_fs" in text and "mos_tt" not in text
    lines = text.splitlines()
    assert lines[-4:] == [".temp 85", f".include {tmp_path / 'block.spice'}", ".param vddl=0.35", ".end"]


def test_deck_takes_the_sign_off_options():
    given = crossing.options(ROOT / "signoff/level_shifter.toml")
    assert "method=gear" in given
    assert f".option {given}" in crossing.deck(bench_text(), "block.spice", POINT, given).splitlines()


def test_deck_without_a_corner_line():
    with pytest.raises(InputError, match="no line"):
        crossing.deck(bench_text().replace(".lib cornerMOSlv.lib mos_tt", ""), "block.spice", POINT)


@pytest.mark.parametrize("output, message", [
    ("out1 = 1.2\n", "printed no wrong_edges"),
    ("wrong_edges         =   failed\n", "ngspice failed"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06\nwrong_edges = 0\n", "ngspice failed"),
    ("Error: unknown subckt: xdut\nwrong_edges = 0\n", "ngspice failed"),
])
def test_run_without_a_figure_fails(output, message):
    with pytest.raises(InputError, match=message):
        crossing.figures(output, POINT)


def test_one_past_the_limit_is_not_met():
    text = crossing.table([(POINT, 0.0), (POINT, 1.0)], "block.spice")
    rows = [line for line in text.splitlines() if line.startswith("| convert")]
    assert rows[0].endswith("| 0 | at most 0 | yes |") and rows[1].endswith("| 1 | at most 0 | no |")


def test_missing_netlist(tmp_path):
    with pytest.raises(InputError, match="no netlist"):
        crossing.study(ROOT / "build/benches", tmp_path / "none.spice", tmp_path, kit.kit_path("ihp-sg13g2"), CONFIG)


def test_one_point_on_the_schematic(tmp_path):
    netlist = built("build/netlist/level_shifter.spice")
    text = crossing.study(ROOT / "build/benches", netlist, tmp_path, kit.kit_path("ihp-sg13g2"), CONFIG, points=[POINT])
    assert "| convert | fs | 85 | vddl 0.35 | wrong_edges | 0 | at most 0 | yes |" in text


def test_runs_hold_ngspice_to_one_thread(tmp_path):
    kit.spiceinit(tmp_path, kit.kit_path("ihp-sg13g2"))
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert any(line.startswith("osdi") for line in lines) and lines[-1] == "set num_threads=1"
