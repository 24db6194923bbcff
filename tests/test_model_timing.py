"""Reading the runs of make model-timing, picking the edge window and reading its tables back."""

import shutil

import pytest

from teal_shift import model_timing
from teal_shift.errors import InputError
from teal_shift.model_timing import Edge

from conftest import ROOT

FIXTURES = ROOT / "tests/fixtures/model_timing"


def transition_log(rise, fall):
    return f"delay_rise          =  {rise:e}\ndelay_fall          =  {fall:e}\ndelay_ns = {max(rise, fall) * 1e9:e}\n"


def pulse_log(passed=1):
    lines = [f"{sense}_{name} = {value}" for sense in ("high", "low")
             for name, value in (("in_ns", 20.5), ("out_ns", 31.0), ("passed", passed), ("returned", 1))]
    return "\n".join(lines) + "\n"


def write_run(folder, bench, name, text):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def edge_folder(tmp_path, samples=2, delays=None):
    """A transition folder at tt with VDDL 0.35 V and 1.2 V, each edge 100 ns unless `delays` names it."""
    folder = tmp_path / "edges"
    delays = delays or {}
    for vddl in (0.35, 1.2):
        for sample in range(samples + 1):
            name = f"tt_vddl_{vddl}" + (f"_sample_{450000 + sample}" if sample else "")
            rise, fall = delays.get(name, (100e-9, 100e-9))
            write_run(folder, "transition", name, transition_log(rise, fall))
    return folder


def test_reads_every_edge(tmp_path):
    folder = edge_folder(tmp_path, delays={"tt_vddl_0.35_sample_450002": (900e-9, 300e-9)})
    edges = model_timing.read_edges(folder, ["tt"], [0.35, 1.2], 2)
    assert len(edges) == 6
    assert Edge("tt", 0.35, 450002, 900, 300) in edges


def test_reads_the_real_logs():
    edge = model_timing.figures(FIXTURES / "transition_run.txt", model_timing.EDGE_FIGURES)
    pulse = model_timing.figures(FIXTURES / "pulse_run.txt", model_timing.PULSE_FIGURES)
    assert edge["delay_fall"] * 1e9 == pytest.approx(691.3, abs=0.1)
    assert edge["delay_rise"] * 1e9 == pytest.approx(414.95, abs=0.1)
    assert pulse["high_passed"] == 1
    assert pulse["low_passed"] == 0


def test_missing_sample_fails(tmp_path):
    folder = edge_folder(tmp_path)
    shutil.rmtree(folder / "spec/transition/tt_vddl_1.2_sample_450001")
    with pytest.raises(InputError, match="not the nominal and 2 samples"):
        model_timing.read_edges(folder, ["tt"], [0.35, 1.2], 2)


def test_point_not_asked_for_fails(tmp_path):
    folder = edge_folder(tmp_path)
    with pytest.raises(InputError, match="not asked for"):
        model_timing.read_edges(folder, ["tt"], [0.35], 2)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        model_timing.read_edges(tmp_path / "edges", ["tt"], [0.35], 2)


@pytest.mark.parametrize("text", [
    "delay_rise = 1e-07\n",
    "delay_rise = 1e-07\ndelay_fall = garbled\n",
    "delay_rise = 1e-07\ndelay_fall = nan\n",
    "delay_rise = 1e-07\ndelay_rise = 2e-07\ndelay_fall = 1e-07\n",
    "Error: no such vector\ndelay_rise = 1e-07\ndelay_fall = 1e-07\n",
])
def test_garbled_log_fails(tmp_path, text):
    folder = edge_folder(tmp_path, samples=0)
    (folder / "spec/transition/tt_vddl_0.35/run.log").write_text(text)
    with pytest.raises(InputError):
        model_timing.read_edges(folder, ["tt"], [0.35, 1.2], 0)


def test_missing_log_fails(tmp_path):
    folder = edge_folder(tmp_path, samples=0)
    (folder / "spec/transition/tt_vddl_0.35/run.log").unlink()
    with pytest.raises(InputError, match="did not finish"):
        model_timing.read_edges(folder, ["tt"], [0.35, 1.2], 0)


def test_reads_every_pulse(tmp_path):
    folder = tmp_path / "pulses"
    for width in ("5n", "1u"):
        write_run(folder, "pulse", f"ss_vddl_0.4_width_{width}", pulse_log(passed=int(width == "1u")))
    pulses = model_timing.read_pulses(folder, ["ss"], [0.4], [5, 1000])
    assert len(pulses) == 4
    assert {(pulse.width_ns, pulse.sense, pulse.passed) for pulse in pulses} == {
        (5, "high", False), (5, "low", False), (1000, "high", True), (1000, "low", True)}


def test_missing_pulse_width_fails(tmp_path):
    folder = tmp_path / "pulses"
    write_run(folder, "pulse", "ss_vddl_0.4_width_5n", pulse_log())
    with pytest.raises(InputError, match="missing"):
        model_timing.read_pulses(folder, ["ss"], [0.4], [5, 1000])


# picks, with unequal values in both orders and on either edge

@pytest.mark.parametrize("pick, edges, delay, edge_name", [
    (model_timing.slowest, [Edge("ss", 0.35, 0, 700, 900), Edge("ss", 0.35, 1, 800, 600)], 900, "fall"),
    (model_timing.slowest, [Edge("ss", 0.35, 1, 800, 600), Edge("ss", 0.35, 0, 700, 900)], 900, "fall"),
    (model_timing.slowest, [Edge("ss", 0.35, 0, 950, 900), Edge("ss", 0.35, 1, 800, 600)], 950, "rise"),
    (model_timing.slowest, [Edge("ss", 0.35, 1, 800, 600), Edge("ss", 0.35, 0, 950, 900)], 950, "rise"),
    (model_timing.fastest, [Edge("ff", 1.2, 0, 1.3, 1.1), Edge("ff", 1.2, 1, 1.2, 1.4)], 1.1, "fall"),
    (model_timing.fastest, [Edge("ff", 1.2, 1, 1.2, 1.4), Edge("ff", 1.2, 0, 1.3, 1.1)], 1.1, "fall"),
    (model_timing.fastest, [Edge("ff", 1.2, 0, 1.05, 1.1), Edge("ff", 1.2, 1, 1.2, 1.4)], 1.05, "rise"),
    (model_timing.fastest, [Edge("ff", 1.2, 1, 1.2, 1.4), Edge("ff", 1.2, 0, 1.05, 1.1)], 1.05, "rise"),
])
def test_picks(pick, edges, delay, edge_name):
    assert pick(edges)[:2] == (delay, edge_name)


# Two samples of 100 and 200 ns have logs 4.6052 and 5.2983, a mean of 4.9518 and a deviation of 0.4901, so
# their 3 sigma points are exp(3.4814) = 32.50 ns and exp(6.4221) = 615.4 ns.
def test_spread_by_hand():
    early, late = model_timing.spread([100, 200], 3)
    assert early == pytest.approx(32.50, abs=0.01)
    assert late == pytest.approx(615.4, abs=0.1)


def test_spread_of_one_sample_fails():
    with pytest.raises(InputError):
        model_timing.spread([100], 3)


def samples(corner, vddl, delays):
    return [Edge(corner, vddl, 0, *delays[0])] + [Edge(corner, vddl, 450001 + k, *pair) for k, pair in enumerate(delays[1:])]


def test_window_from_the_runs_where_the_spread_is_narrow():
    # Equal samples have no spread, so the runs themselves set both ends.
    edges = samples("ff", 1.2, [(1.19, 1.3), (1.25, 1.3), (1.25, 1.3)]) + samples("ss", 0.35, [(1301, 700), (900, 700), (900, 700)])
    assert model_timing.window(edges) == (1.1, 1400)


def test_window_from_the_spread():
    edges = samples("ss", 0.35, [(150, 150), (100, 120), (200, 120)])
    assert model_timing.window(edges) == (32.5, 700)


@pytest.mark.parametrize("fall, lost", [(4999, False), (5001, True)])
def test_lost_edge_has_no_window(fall, lost):
    edges = samples("ss", 0.35, [(700, fall), (700, 900), (700, 900)])
    if lost:
        with pytest.raises(InputError, match="lost edge"):
            model_timing.window(edges)
    else:
        assert model_timing.window(edges)[1] == 5000


def test_no_edges_fail():
    with pytest.raises(InputError):
        model_timing.window([])


# the tables

def test_tables_read_back(tmp_path):
    edges = [Edge("tt", 0.35, 0, 101.5, 99.25), Edge("ss", 1.2, 450003, 2.1154, 1.9)]
    pulses = [model_timing.Pulse("tt", 0.4, 20, "high", 28.642, 44.33, True, True),
              model_timing.Pulse("tt", 0.4, 20, "low", 12.857, 0, False, True)]
    (tmp_path / "edges.csv").write_text(model_timing.edges_csv(edges, "abc1234"))
    (tmp_path / "pulses.csv").write_text(model_timing.pulses_csv(pulses, "abc1234"))
    assert model_timing.read_edges_csv(tmp_path / "edges.csv") == edges
    assert model_timing.read_pulses_csv(tmp_path / "pulses.csv") == pulses


@pytest.mark.parametrize("change", [
    lambda text: text.replace("# Generated", "# Written", 1),
    lambda text: text.replace("make model-timing", "teal-shift runs", 1),
    lambda text: text.replace("rise_ns", "rise", 1),
    lambda text: text.replace("101.5", "fast", 1),
    lambda text: text.replace("101.5", "inf", 1),
    lambda text: text.replace(",0,101.5", ",first,101.5", 1),
    lambda text: text.replace(",99.25", "", 1),
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
])
def test_garbled_edge_table_fails(tmp_path, change):
    text = model_timing.edges_csv([Edge("tt", 0.35, 0, 101.5, 99.25)], "abc1234")
    (tmp_path / "edges.csv").write_text(change(text))
    with pytest.raises(InputError):
        model_timing.read_edges_csv(tmp_path / "edges.csv")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(",high,", ",up,", 1),
    lambda text: text.replace(",1,1", ",yes,1", 1),
])
def test_garbled_pulse_table_fails(tmp_path, change):
    text = model_timing.pulses_csv([model_timing.Pulse("tt", 0.4, 20, "high", 28.6, 44.3, True, True)], "abc1234")
    (tmp_path / "pulses.csv").write_text(change(text))
    with pytest.raises(InputError):
        model_timing.read_pulses_csv(tmp_path / "pulses.csv")


@pytest.mark.parametrize("read", [model_timing.read_edges_csv, model_timing.read_pulses_csv])
def test_missing_table_fails(tmp_path, read):
    with pytest.raises(InputError, match="does not exist"):
        read(tmp_path / "table.csv")
