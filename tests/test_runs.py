"""The datasheet runs' reading of CACE's results, their fall-back and their CSV file."""

import numpy as np
import pytest

from conftest import ROOT, built
from teal_shift import kit, runs
from teal_shift.errors import InputError
from teal_shift.sizer import ALL_CORNERS, POINTS

MEASUREMENTS = """
  Measurements for Transient Analysis

in_rise             =   4.99397e-06 from=  1.10000e-05 to=  1.60000e-05
delay_rise          =  1.74563e-08
delay_fall          =  2.89142e-08
energy_rise         =  6.30517e-14
energy_fall         =  4.59927e-14
"""


def cace_run(folder, data=MEASUREMENTS, output="Total elapsed time (seconds) = 6.4\n", bench="transition"):
    """A run folder as CACE leaves it, with the run's conditions, ngspice's output and the data file."""
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text(f"N: 3\ncorner: ss\nfilename: tb_{bench}\ntemperature: '-40'\nvddl: '0.35'\n")
    (folder / "ngspice_stdout.out").write_text(output)
    if data is not None:
        (folder / f"tb_{bench}_3.data").write_text(data)
    return folder, "3"


def test_good_cace_run(tmp_path):
    outcome = runs.from_cace(runs.Point("transition", "ss-40", 0.35), cace_run(tmp_path / "run_3"))
    assert outcome.source == "cace"
    assert outcome.figures["delay_fall_ns"] == pytest.approx(28.9142)
    assert outcome.figures["energy_rise_fj"] == pytest.approx(63.0517)


@pytest.mark.parametrize("data, output, reason", [
    (None, "Total elapsed time\n", "no result file"),
    (MEASUREMENTS.replace("2.89142e-08", "failed"), "", "delay_fall as 'failed'"),
    (MEASUREMENTS.replace("energy_fall         =  4.59927e-14\n", ""), "", "no energy_fall"),
    (MEASUREMENTS.replace("6.30517e-14", "nan"), "", "energy_rise as 'nan'"),
    (MEASUREMENTS + "0.35 1.2e-9\n", "", "is not a measurement"),
    (MEASUREMENTS, "Error: no such vector v(out)\n", "ngspice: Error: no such vector"),
], ids=["missing", "failed", "absent", "nan", "garbled", "trouble"])
def test_bad_cace_run_falls_back(tmp_path, data, output, reason):
    outcome = runs.from_cace(runs.Point("transition", "ss-40", 0.35), cace_run(tmp_path / "run_3", data, output))
    assert outcome.source == ""
    assert outcome.figures == {}
    assert reason in outcome.cace_error


def test_short_sweep_falls_back(tmp_path):
    vin = np.linspace(0, 0.35, 101)
    data = "\n".join(f"{x:.6e} {0.35 - x:.6e}" for x in vin[:-3])
    outcome = runs.from_cace(runs.Point("inverter", "ss27", 0.35), cace_run(tmp_path / "run_3", data, bench="inverter"))
    assert outcome.source == "" and outcome.transfer is None
    assert "does not sweep IN from 0 to 0.35 V" in outcome.cace_error


def test_conditions_name_the_point(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "FOLDER", tmp_path)
    cace_run(tmp_path / "runs/RUN_1/parameters/transition_cold/run_3")
    assert runs.cace_runs() == {runs.Point("transition", "ss-40", 0.35): (tmp_path / "runs/RUN_1/parameters/transition_cold/run_3", "3")}


def test_fall_back_fills_the_point():
    outcomes = [runs.Outcome(runs.Point("static", "ff85", 1.2), cace_error="no result file")]

    def retry(outcome):
        outcome.figures, outcome.source = {"static_low_na": 4.1, "static_high_na": 3.0}, "ngspice"

    runs.settle(outcomes, retry, 2)
    assert outcomes[0].source == "ngspice"


def test_both_failing_stops_naming_the_point():
    good = runs.Outcome(runs.Point("static", "tt27", 0.4), source="cace", figures={"static_low_na": 0.16, "static_high_na": 0.15})
    lost = runs.Outcome(runs.Point("transition", "ss-40", 0.35), cace_error="no result file tb_transition_0.data")

    def retry(outcome):
        outcome.error = "ngspice failed: Timestep too small"

    with pytest.raises(InputError, match=r"transition at ss-40 at VDDL 0.35 V \(CACE: no result file.*Timestep too small"):
        runs.settle([good, lost], retry, 2)
    assert lost.figures == {} and lost.source == ""


def complete():
    outcomes = []
    for corner in ALL_CORNERS:
        for vddl in POINTS:
            outcomes.append(runs.Outcome(runs.Point("transition", corner, vddl), source="cace", figures={
                "delay_rise_ns": 14.3, "delay_fall_ns": 29.0, "energy_rise_fj": 62.8, "energy_fall_fj": 46.0}))
            outcomes.append(runs.Outcome(runs.Point("static", corner, vddl), source="ngspice", figures={
                "static_low_na": 0.147, "static_high_na": 0.136}))
        outcomes.append(runs.Outcome(runs.Point("minimum", corner), source="cace", figures={"minimum_vddl_mv": 198.2}))
    return outcomes


def test_runs_file_reads_back(tmp_path):
    path = tmp_path / "datasheet_runs.csv"
    path.write_text(runs.runs_csv(complete(), "abc1234"))
    found = runs.read_runs(path)
    assert len(found) == len(ALL_CORNERS) * (len(POINTS) * 6 + 1)
    assert found["ss-40", 0.35, "static_high_na"] == (0.136, "ngspice")
    assert found["tt27", None, "minimum_vddl_mv"] == (198.2, "cace")


@pytest.mark.parametrize("old, new, caught", [
    ("# Generated by teal-shift runs on commit abc1234; do not edit.", "", "generator line"),
    ("tt27,0.4,delay_fall_ns,29,cace", "tt27,0.4,delay_fall_ns,,cace", "'' is not a number"),
    ("tt27,0.4,delay_fall_ns,29,cace", "tt27,0.4,delay_fall_ns,nan,cace", "not a finite number"),
    ("tt27,0.4,delay_fall_ns,29,cace", "tt27,0.4,delay_fall_ns,29,spice", "not a source"),
    ("tt27,0.4,delay_fall_ns,29,cace", "tt27,0.45,delay_fall_ns,29,cace", "not a design point"),
    ("tt27,0.4,delay_fall_ns,29,cace", "tt27,0.4,delay_fall_ns,29", "4 fields"),
    ("tt27,0.4,delay_fall_ns,29,cace\n", "", "no delay_fall_ns at tt27 0.4 V"),
    ("tt27,,minimum_vddl_mv,198.2,cace", "tt27,0.4,minimum_vddl_mv,198.2,cace", "takes no vddl_v"),
], ids=["generator", "empty", "nan", "source", "vddl", "fields", "missing", "minimum"])
def test_garbled_runs_file(tmp_path, old, new, caught):
    path = tmp_path / "datasheet_runs.csv"
    text = runs.runs_csv(complete(), "abc1234")
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=caught):
        runs.read_runs(path)


def test_templates_are_generated_from_ours():
    """The committed templates are what the driver writes from xschem/, so that CACE runs our benches."""
    for name, text in runs.templates(ROOT).items():
        assert (ROOT / runs.TEMPLATES / name).read_text() == text, f"{runs.TEMPLATES / name} differs from xschem/; run teal-shift runs"


def test_cace_sweeps_the_inverter_as_the_report_has_it(monkeypatch):
    """CACE itself, from the environment that make test installs, on signoff's extraction. The input
    inverter's sweeps are the quickest of its parameters, and they must give the committed curves."""
    cace = built(str(runs.CACE))
    extracted = built("build/extracted/level_shifter.spice")
    monkeypatch.chdir(ROOT)
    runs.write_templates()
    runs.stage(extracted, kit.kit_path("ihp-sg13g2"))
    status, log = runs.run_cace(cace, 2, ["inverter_transfer"])
    assert status == 0, log[-2000:]
    folders = runs.cace_runs()
    committed = {}
    for row in (ROOT / "reports/inverter_transfer.csv").read_text().splitlines()[2:]:
        corner, vddl, vin, vout, _ = row.split(",")
        committed.setdefault((corner, float(vddl)), []).append((float(vin), float(vout)))
    points = [point for point in runs.points() if point.bench == "inverter"]
    assert len(points) == len(committed) == 15
    for point in points:
        outcome = runs.from_cace(point, folders.get(point))
        assert outcome.source == "cace", f"{point.name}: {outcome.cace_error}"
        assert np.allclose(outcome.transfer, committed[point.corner, point.vddl], atol=1e-4), point.name
