"""Run times of a sign-off, from a folder laid out as signoff leaves it."""

import shutil

import pytest

from teal_shift import times
from teal_shift.errors import InputError

from conftest import ROOT

CASE = ROOT / "tests/cases/signoff_run"


@pytest.fixture
def run(tmp_path):
    """The case laid out as signoff leaves it. The logs are kept as .log.txt, since the project ignores .log files."""
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    for text in tmp_path.glob("spec/*/*/run.log.txt"):
        text.rename(text.with_suffix(""))
    return tmp_path


def test_table(run):
    text = times.report(run, "a test run", 40, 2)
    assert "| convert | 2 | 6.0 | 8.0 | 12 |" in text
    assert "| collapse | 1 | 20.0 | 20.0 | 20 |" in text
    assert "add up to 32 s against 16 s for the check, so signoff ran about 2.0 of them at a time, in parallel." in text


@pytest.mark.parametrize("first, second", [(4, 8), (8, 4)])
def test_longest_run_in_either_order(run, first, second):
    (run / "spec/convert/tt/run.log").write_text(f"Total elapsed time (seconds) = {first}\n")
    (run / "spec/convert/ss/run.log").write_text(f"Total elapsed time (seconds) = {second}\n")
    assert "| convert | 2 | 6.0 | 8.0 | 12 |" in times.report(run, "a test run", 40, 2)


def test_one_after_the_other(run):
    (run / "report.json").write_text('{"checks": {"spec": {"seconds": 32.0}}}')
    assert "ran about 1.0 of them at a time, one after the other." in times.report(run, "a test run", 40, 1)


def test_unfinished_run(run):
    (run / "spec/collapse/tt/run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(InputError, match="no elapsed time"):
        times.report(run, "a test run", 40, 2)


def test_garbled_report(run):
    (run / "report.json").write_text("{checks")
    with pytest.raises(InputError, match="can't be read"):
        times.report(run, "a test run", 40, 2)


def test_no_runs(tmp_path):
    with pytest.raises(InputError, match="holds no spec runs"):
        times.report(tmp_path, "a test run", 40, 2)


def test_benches_that_no_row_reads(run, tmp_path_factory):
    other = tmp_path_factory.mktemp("minimum")
    for corner, seconds in (("tt", 70), ("ss", 90)):
        (other / "spec/minimum" / corner).mkdir(parents=True)
        (other / "spec/minimum" / corner / "run.log").write_text(f"vddl_min_mv = 200\nTotal elapsed time (seconds) = {seconds}\n")
    text = times.report(run, "a test run", 40, 2, [(other, "a second run")])
    assert "These times come from a second run, apart from the sign-off." in text
    assert text.rstrip().endswith("| minimum | 2 | 80.0 | 90.0 | 160 |")


def test_benches_that_no_row_reads_must_have_finished(run, tmp_path):
    (tmp_path / "other/spec/minimum/tt").mkdir(parents=True)
    (tmp_path / "other/spec/minimum/tt/run.log").write_text("vddl_min_mv = 200\n")
    with pytest.raises(InputError, match="no elapsed time"):
        times.report(run, "a test run", 40, 2, [(tmp_path / "other", "a second run")])
