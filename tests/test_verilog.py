"""The behavioural model passes its testbench and bounds the simulated block's edges and pulses, and the planted
model faults are caught."""

import functools
import re
import shutil
import subprocess

import pytest

from teal_shift import model_timing

from conftest import ROOT

SOURCES = ("verilog/level_shifter.v", "verilog/tb_level_shifter.v")
EDGES = ROOT / "tests/cases/model_edges.csv"
PULSES = ROOT / "tests/cases/model_pulses.csv"
CHANGE = re.compile(r"change (\d+\.\d+) ([01xz])")


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH; the Verilog tests need Icarus Verilog")
    return found


def verilog_copy(folder, patch=None):
    """A copy of verilog/ under `folder`, with a planted patch of tests/faults applied."""
    copy = folder / "project"
    shutil.copytree(ROOT / "verilog", copy / "verilog")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests/faults" / patch)],
                              cwd=copy, capture_output=True, text=True)
        if done.returncode:
            pytest.fail(f"{patch} does not apply: {done.stdout}{done.stderr}")
    return copy


def compile_testbench(folder):
    return subprocess.run([tool("iverilog"), "-g2005", "-o", "tb.vvp", *SOURCES], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def run_testbench(folder):
    compiled = compile_testbench(folder)
    if compiled.returncode:
        pytest.fail(f"the testbench does not compile: {compiled.stderr}")
    return subprocess.run([tool("vvp"), "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)


def failed_checks(stdout):
    return [line.rsplit("  ", 1)[1] for line in stdout.splitlines() if line.startswith("FAIL ")]


def test_model_passes(tmp_path):
    done = run_testbench(verilog_copy(tmp_path))
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[-1] == "PASS"
    assert sum(line.startswith("pass ") for line in lines) == 14
    assert not failed_checks(done.stdout)


@pytest.mark.parametrize("patch, caught", [
    ("verilog_polarity.patch", "convert: OUT on the rail that IN asks for"),
    ("verilog_hold.patch", "collapse: high block held high"),
    ("verilog_no_window.patch", "100 ns pulse on IN: OUT unknown, not lost"),
])
def test_planted_fault(tmp_path, patch, caught):
    done = run_testbench(verilog_copy(tmp_path, patch))
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith("FAIL: ")
    assert caught in failed_checks(done.stdout)


def test_missing_model(tmp_path):
    copy = verilog_copy(tmp_path)
    (copy / "verilog/level_shifter.v").unlink()
    compiled = compile_testbench(copy)
    assert compiled.returncode != 0
    assert not (copy / "tb.vvp").exists()


# The model against the simulated block
# tests/cases/tb_model_edge.v drives one edge or one pulse into the model and prints each change of OUT, with
# its time from the first IN edge in ns.

class Response:
    def __init__(self, stdout):
        self.changes = []
        self.start = self.end = None
        for line in stdout.splitlines():
            if match := CHANGE.fullmatch(line):
                self.changes.append((float(match[1]), match[2]))
            elif line.startswith("start ") and len(line) == 7:
                self.start = line[-1]
            elif line.startswith("end ") and len(line) == 5:
                self.end = line[-1]
            else:
                raise AssertionError(f"the edge bench printed {line!r}")
        if self.start is None or self.end is None:
            raise AssertionError(f"the edge bench printed no start or end:\n{stdout}")

    @property
    def first(self):
        """Time of OUT's first move, or None if it never moved."""
        return self.changes[0][0] if self.changes else None

    @property
    def settled(self):
        """Time of OUT's last move."""
        return self.changes[-1][0] if self.changes else 0.0

    @property
    def shown(self):
        """Whether OUT ever left its starting level, as the other level or as x."""
        return any(value != self.start for _, value in self.changes)


def edge_bench(folder):
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-o", "edge.vvp", "verilog/level_shifter.v",
                               str(ROOT / "tests/cases/tb_model_edge.v")], cwd=folder, capture_output=True, text=True, timeout=120)
    if compiled.returncode:
        pytest.fail(f"the edge bench does not compile: {compiled.stderr}")
    return folder / "edge.vvp"


def respond(bench, start, width=0.0):
    done = subprocess.run([tool("vvp"), "-n", str(bench), f"+from={start}", f"+width={width:.3f}"], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return Response(done.stdout)


@functools.cache
def simulated():
    return model_timing.read_edges_csv(EDGES), model_timing.read_pulses_csv(PULSES)


def slowest_of(edges, edge_name):
    return max(getattr(edge, f"{edge_name}_ns") for edge in edges)


def fastest_of(edges, edge_name):
    return min(getattr(edge, f"{edge_name}_ns") for edge in edges)


# IN rising is the block's rise edge, and IN falling its fall edge.
EDGE_STARTS = {"rise": 0, "fall": 1}


def window_misses(bench, edges):
    """(edge, kind, words) of each way in which the model's response to a single edge is not bounded by the
    simulated edges. A kind is "end", "first", "not x" or "settles"."""
    misses = []
    for edge_name, start in EDGE_STARTS.items():
        response = respond(bench, start)
        new = str(1 - start)
        fastest, slowest = fastest_of(edges, edge_name), slowest_of(edges, edge_name)
        if response.end != new:
            misses.append((edge_name, "end", f"OUT ends at {response.end}, not {new}"))
        if response.first is None or response.first > fastest:
            misses.append((edge_name, "first", f"OUT first moves at {response.first} ns, after the fastest simulated "
                                               f"edge of {fastest:.4g} ns"))
        elif response.changes[0][1] != "x":
            misses.append((edge_name, "not x", f"OUT first moves to {response.changes[0][1]}"))
        if response.settled < slowest:
            misses.append((edge_name, "settles", f"OUT settles at {response.settled} ns, before the slowest simulated "
                                                 f"edge of {slowest:.4g} ns"))
    return misses


def lost_pulses(bench, pulses):
    """Each simulated pulse that reached OUT on the block but does not show on the model's OUT."""
    lost = []
    for pulse in pulses:
        if pulse.passed:
            response = respond(bench, 0 if pulse.sense == "high" else 1, pulse.in_ns)
            if not response.shown or response.end != response.start:
                lost.append(f"{pulse.sense} pulse of {pulse.in_ns:.4g} ns at {pulse.corner} {pulse.vddl:g} V")
    return lost


def test_model_settles_after_the_slowest_edge_and_moves_by_the_fastest(tmp_path):
    edges, _ = simulated()
    assert window_misses(edge_bench(verilog_copy(tmp_path)), edges) == []


def test_model_shows_every_pulse_that_the_block_passes(tmp_path):
    _, pulses = simulated()
    assert any(pulse.passed for pulse in pulses)
    assert lost_pulses(edge_bench(verilog_copy(tmp_path)), pulses) == []


def test_model_window_is_the_one_from_the_runs(tmp_path):
    edges, _ = simulated()
    early, late = model_timing.window(edges)
    bench = edge_bench(verilog_copy(tmp_path))
    for start in EDGE_STARTS.values():
        response = respond(bench, start)
        assert response.first == pytest.approx(early, abs=1e-3)
        assert response.settled == pytest.approx(late, abs=1e-3)


# The window check just past each end of each edge, on made-up simulated edges at the model's own window, in
# both orders

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("shifts, missed", [
    ({}, []),
    ({"rise_early": -0.01}, [("rise", "first")]),
    ({"fall_early": -0.01}, [("fall", "first")]),
    ({"rise_late": 0.01}, [("rise", "settles")]),
    ({"fall_late": 0.01}, [("fall", "settles")]),
    ({"rise_early": 0.01, "rise_late": -0.01, "fall_early": 0.01, "fall_late": -0.01}, []),
])
def test_window_check_either_side(tmp_path, order, shifts, missed):
    edges, _ = simulated()
    early, late = model_timing.window(edges)
    made_up = [model_timing.Edge("ss", 0.35, 0, late + shifts.get("rise_late", 0), late + shifts.get("fall_late", 0)),
               model_timing.Edge("ff", 1.2, 0, early + shifts.get("rise_early", 0), early + shifts.get("fall_early", 0))]
    found = window_misses(edge_bench(verilog_copy(tmp_path)), made_up[::order])
    assert [(edge_name, kind) for edge_name, kind, _ in found] == missed


@pytest.mark.parametrize("patch, kinds", [
    ("verilog_rated_delay.patch", {"settles", "pulse"}),
    ("verilog_no_window.patch", {"first", "pulse"}),
])
def test_planted_timing_fault(tmp_path, patch, kinds):
    edges, pulses = simulated()
    bench = edge_bench(verilog_copy(tmp_path, patch))
    found = {kind for _, kind, _ in window_misses(bench, edges)}
    if lost_pulses(bench, pulses):
        found.add("pulse")
    assert kinds <= found

