"""The datasheet from the sign-off's values, the predictions and the simulated design points."""

import csv
import os
import subprocess
import sys
import tomllib

import pytest

from teal_shift import cli, datasheet
from teal_shift.errors import InputError
from teal_shift.sizer import ALL_CORNERS

from conftest import ROOT, patched_package

CASE = ROOT / "tests/cases/datasheet"
CONFIG = ROOT / "signoff/level_shifter.toml"
RUN = "a test case"
COLUMNS = {"Delay": ("delay_rise_ns", "delay_fall_ns"), "Energy per transition": ("energy_rise_fj", "energy_fall_fj"),
           "Static current": ("static_low_na", "static_high_na")}


@pytest.fixture
def case(tmp_path):
    """The project's predictions and specification, the sign-off values and figures of make signoff on commit
    f4c0b70 (values.csv as it was, report.json cut to its name, verdict and figures), and test cases for the
    two reports not built yet."""
    reports = tmp_path / "reports"
    reports.mkdir()
    for path in (ROOT / "reports/predictions.csv", CASE / datasheet.RUNS, CASE / datasheet.TRANSFER):
        reports.joinpath(path.name).write_bytes(path.read_bytes())
    signoff = tmp_path / "signoff/spec"
    signoff.mkdir(parents=True)
    (signoff / "values.csv").write_bytes((CASE / "signoff/spec/values.csv").read_bytes())
    (signoff.parent / "report.json").write_bytes((CASE / "signoff/report.json").read_bytes())
    return tmp_path


def build(case, out="doc"):
    datasheet.build(case / "signoff", RUN, CONFIG, case / "reports", case / out)
    return (case / out / "datasheet.md").read_text()


def edit(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def printed(text, heading):
    """{(corner, vddl): (predicted, simulated, ratio)} as printed under one heading of the design points."""
    section = text.split(f"### {heading}\n", 1)[1].split("\n### ", 1)[0]
    found = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] in ALL_CORNERS:
            found[cells[0], float(cells[1])] = tuple(cells[2:5])
    return found


def misprinted(text, reports):
    """Design points whose printed ratio is not the predicted over the simulated figure of the source files,
    read here with csv rather than with the datasheet's own reader."""
    predicted = {(row["corner"], float(row["vddl_v"])): row
                 for row in csv.DictReader((reports / "predictions.csv").read_text().splitlines()[1:])}
    simulated = {}
    for row in csv.DictReader((reports / datasheet.RUNS).read_text().splitlines()[1:]):
        if row["vddl_v"]:
            simulated.setdefault((row["corner"], float(row["vddl_v"])), {})[row["figure"]] = float(row["value"])
    wrong = []
    for heading, columns in COLUMNS.items():
        shown = printed(text, heading)
        for point in predicted:
            ratio = max(float(predicted[point][c]) for c in columns) / max(simulated[point][c] for c in columns)
            if point in shown and shown[point][2] == "edges lost" and heading != "Static current":
                continue
            if point not in shown or shown[point][2] != f"{ratio:.3f}":
                wrong.append((heading, point))
    return wrong


def test_missing_runs(case, capsys):
    (case / "reports" / datasheet.RUNS).unlink()
    assert cli.main(["datasheet", "--signoff", str(case / "signoff"), "--run", RUN, "--config", str(CONFIG),
                     "--reports", str(case / "reports"), "--out", str(case / "doc")]) == 2
    assert "datasheet_runs.csv does not exist" in capsys.readouterr().err
    assert not (case / "doc/datasheet.md").exists()


@pytest.mark.parametrize("line, text, caught", [
    (0, "# delay and energy of the design points", "line 1 is not the generator line of a run"),
    (2, "tt27,0.35,delay_rise_ns,46.034", "line 3 has 4 fields, not 5"),
    (2, "tt27,0.35,delay_rise_ns,fast,cace", "'fast' is not a number"),
    (2, "tt27,0.35,delay_mid_ns,46.034,cace", "'delay_mid_ns' is not a figure"),
    (2, "tt85,0.35,delay_rise_ns,46.034,cace", "'tt85' is not a corner"),
])
def test_garbled_runs(case, line, text, caught):
    def garble(lines):
        lines[line] = text
        return lines
    edit(case / "reports" / datasheet.RUNS, garble)
    with pytest.raises(InputError, match=caught):
        build(case)


def test_point_without_simulation(case):
    edit(case / "reports" / datasheet.RUNS, lambda lines: [line for line in lines if not line.startswith("ss-40,0.35,")])
    with pytest.raises(InputError, match="has no delay_rise_ns at ss-40 0.35 V"):
        build(case)


def test_values_without_row(case):
    edit(case / "signoff/spec/values.csv", lambda lines: [line for line in lines if not line.startswith("delay_0v4,")])
    with pytest.raises(InputError, match="no value of the specification row delay_0v4$"):
        build(case)


@pytest.mark.parametrize("limit, expected", [("max", (2.5, "ss")), ("min", (1.5, "tt"))])
@pytest.mark.parametrize("backwards", [False, True])
def test_worst_in_either_order(limit, expected, backwards):
    values = [("tt", 1.5), ("ss", 2.5)]
    assert datasheet.worst({limit: 3}, values[::-1] if backwards else values) == expected


def test_ratio_by_hand(case):
    # tt27 at VDDL 0.4 V: predicted max(14.768, 30.181) = 30.181 ns from reports/predictions.csv, simulated
    # max(14.779, 26.499) = 26.499 ns from the test case, and 30.181 / 26.499 = 1.13895, printed 1.139
    assert printed(build(case), "Delay")["tt27", 0.4] == ("30.181", "26.499", "1.139")


def test_ratios_follow_sources(case):
    assert not misprinted(build(case), case / "reports")


def test_swapped_columns_caught(case, tmp_path):
    copy = patched_package("datasheet_swapped.patch", tmp_path / "patched")
    done = subprocess.run([sys.executable, "-m", "teal_shift", "datasheet", "--signoff", str(case / "signoff"), "--run", RUN,
                           "--config", str(CONFIG), "--reports", str(case / "reports"), "--out", str(tmp_path / "swapped")],
                          cwd=copy, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stderr
    # a point whose two figures are equal prints 1.000 either way, so most points, not all, are caught
    assert len(misprinted((tmp_path / "swapped/datasheet.md").read_text(), case / "reports")) > 60


def test_whole_build(case):
    text = build(case)
    limits = tomllib.loads((ROOT / "signoff/level_shifter.limits.toml").read_text())
    own = tomllib.loads(CONFIG.read_text())
    names = [row["name"] for row in limits["spec"] + own["spec"]]
    section = text.split("## Specification\n", 1)[1].split("\n## ", 1)[0]
    listed = [line.split("|")[1].split()[0] for line in section.splitlines() if line.startswith("| ") and "`" in line]
    assert listed == names
    for heading in COLUMNS:
        assert len(printed(text, heading)) == 25
    # from the figures of the sign-off case, 100 * (1 - 71.8819 / 86.3633)
    assert "The goal `energy_saving_pct` is 16.768" in text
    assert not [line for line in text.splitlines() if line.startswith("|") and "|  |" in line]
    again = build(case, "again")
    assert again == text
    for name in datasheet.PLOTS.values():
        svg = (case / "doc/datasheet" / name).read_bytes()
        assert len(svg) < 60_000, name
        assert svg == (case / "again/datasheet" / name).read_bytes(), name


@pytest.mark.parametrize("rise, fall, lost", [("26", "5000", True), ("26", "4999.9", False), ("-3", "26", True), ("0", "26", False)])
def test_lost_edges_get_no_ratio(case, rise, fall, lost):
    # The rated period is 10 us, so an edge whose delay reaches 5000 ns, or is negative, was lost. The
    # test case's ss-40 at 0.35 V, taken from the predicted 6562.6 ns, is lost as it stands.
    def set_delays(lines):
        delays = {"delay_rise_ns": rise, "delay_fall_ns": fall}
        for number, line in enumerate(lines[1:], 1):
            corner, vddl, figure, value, source = line.split(",")
            if (corner, vddl) == ("ss-40", "0.35") and figure in delays:
                lines[number] = ",".join((corner, vddl, figure, delays[figure], source))
        return lines
    edit(case / "reports" / datasheet.RUNS, set_delays)
    text = build(case)
    for heading in ("Delay", "Energy per transition"):
        assert (printed(text, heading)["ss-40", 0.35][2] == "edges lost") == lost
    assert printed(text, "Static current")["ss-40", 0.35][2] != "edges lost"
    assert ("The simulated block loses edges at ss-40 at 0.35 V." in text) == lost


# The equations lose the falling edge at ss, -40 C and 0.35 V, and write its delay as inf.
def test_predicted_lost_edge(case):
    lines = (case / "reports/predictions.csv").read_text().splitlines()
    assert any(line.startswith("ss-40,0.35,") and ",inf," in line for line in lines)
    assert printed(build(case), "Delay")["ss-40", 0.35][0] == "inf"


@pytest.mark.parametrize("text", ["-inf", "nan"])
def test_delay_below_or_without_a_value_fails(case, text):
    def garble(lines):
        fields = lines[2].split(",")
        fields[3] = text
        lines[2] = ",".join(fields)
        return lines
    edit(case / "reports/predictions.csv", garble)
    with pytest.raises(InputError, match="delay_fall_ns is .*not a finite number"):
        build(case)
