"""The device current report reads the runs of make currents, and refuses output it can't read whole."""

import re
import shutil

import pytest

from teal_shift import currents
from teal_shift.errors import InputError

from conftest import ROOT, ngspice

FIXTURES = ROOT / "tests/fixtures/currents"


def test_table_in_na_and_pa():
    text = currents.report(FIXTURES, ["tt:27"])
    assert "| tt | 27 | 0.35 | 379 | 3.46e+03 | 364 | 153 |" in text
    assert "| tt | 27 | 0.2 | 1.64 | 4.53 | 25.3 | 63.2 |" in text


def test_missing_run(tmp_path):
    with pytest.raises(InputError, match="no ngspice output"):
        currents.report(tmp_path, ["tt:27"])


def test_line_missing(tmp_path):
    shutil.copytree(FIXTURES, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "currents-tt27/run.out"
    path.write_text(path.read_text().replace("vgs=0.4 ", "vgs=0.4\n"))
    with pytest.raises(InputError, match="expected 4 lines"):
        currents.report(tmp_path, ["tt:27"])


def test_against_a_second_simulation(tmp_path):
    """The nMOS of L 0.5 um at Vgs 0.35 V, from a DC sweep in place of an operating point after alterparam."""
    deck = """* second simulation
.lib cornerMOSlv.lib mos_tt
.temp 27
Vd d 0 1.2
Vg g 0 0
X1 d g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
.dc Vg 0.3 0.4 0.05
.meas dc current FIND i(Vd) AT=0.35
.end
"""
    simulated = -ngspice(deck, tmp_path)["current"]
    reported = float(re.search(r"\| tt \| 27 \| 0\.35 \| \S+ \| (\S+) \|", currents.report(FIXTURES, ["tt:27"]))[1]) * 1e-9
    assert simulated == pytest.approx(reported, rel=0.01, abs=0)
