"""The sign-off's simulator options against a run at reltol 1e-6, abstol 1e-15 and a 0.5 ns step, on the extracted block."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from teal_shift import crossing
from teal_shift.crossing import Point

from conftest import ROOT, built, ngspice

POINT = Point("convert", "wrong_edges", "ss", 27, {"vddl": 0.4})
REFERENCE = "method=gear maxord=2 reltol=1e-6 abstol=1e-15 trtol=1"
FINE_STEP = ".tran 0.5n {period/10+2*period} 0 0.5n"
AGREEMENT = 0.01

# Delay in seconds and energy in fJ, both from the second period, after the first edges have settled.
# Energy is charge times the constant supply. A par() expression in .meas adds a behavioural source to
# the circuit, and one made the run five to thirteen times slower at these tolerances.
MEASURES = """
.meas tran rise_delay TRIG v(IN) VAL={vddl/2} RISE=2 TARG v(OUT) VAL={vdd/2} RISE=2
.meas tran fall_delay TRIG v(IN) VAL={vddl/2} FALL=2 TARG v(OUT) VAL={vdd/2} FALL=2
.meas tran rise_high INTEG i(Vhigh) FROM={period/10+period} TO={period/10+1.5*period}
.meas tran rise_low INTEG i(Vlow) FROM={period/10+period} TO={period/10+1.5*period}
.meas tran fall_high INTEG i(Vhigh) FROM={period/10+1.5*period} TO={period/10+2*period}
.meas tran fall_low INTEG i(Vlow) FROM={period/10+1.5*period} TO={period/10+2*period}
.meas tran rise_energy PARAM='-1e15*(vdd*rise_high+vddl*rise_low)'
.meas tran fall_energy PARAM='-1e15*(vdd*fall_high+vddl*fall_low)'
"""
FIGURES = ("rise_delay", "fall_delay", "rise_energy", "fall_energy")
EXAMPLE = {"rise_delay": 1.2e-7, "fall_delay": 1.9e-7, "rise_energy": 85.5, "fall_energy": 55.9}


def measured_deck(simulator_options, step=None):
    bench = built("build/benches/convert.spice").read_text()
    netlist = built("build/extracted/level_shifter.spice")
    text = crossing.deck(bench, netlist, POINT, simulator_options)
    if step:
        text, found = re.subn(r"(?m)^\.tran .*$", step, text)
        assert found == 1
    return text.replace("\n.end\n", MEASURES + ".end\n")


def disagreements(figures, reference, agreement=AGREEMENT):
    """Names of the figures that differ from the reference by more than the agreement, or are missing from either."""
    return [name for name in FIGURES
            if name not in figures or name not in reference
            or abs(figures[name] - reference[name]) > agreement * abs(reference[name])]


def test_sign_off_options_hold_delay_and_energy(tmp_path):
    decks = {"sign-off": measured_deck(crossing.options(ROOT / "signoff/level_shifter.toml")),
             "reference": measured_deck(REFERENCE, FINE_STEP)}
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(decks, pool.map(lambda name: ngspice(decks[name], tmp_path / name), decks)))
    for figures in runs.values():
        assert figures["wrong_edges"] == 0
        assert 0 < figures["rise_delay"] < 5e-6 and 0 < figures["fall_delay"] < 5e-6
        assert figures["rise_energy"] > 0 and figures["fall_energy"] > 0
    assert disagreements(runs["sign-off"], runs["reference"]) == []


@pytest.mark.parametrize("scale, off", [(1.0099, []), (1.0101, list(FIGURES)), (0.9899, list(FIGURES))])
def test_agreement_just_inside_and_past_one_percent(scale, off):
    assert disagreements({name: value * scale for name, value in EXAMPLE.items()}, EXAMPLE) == off


def test_one_figure_off_in_either_run():
    assert disagreements(EXAMPLE | {"fall_energy": 57.0}, EXAMPLE) == ["fall_energy"]
    assert disagreements(EXAMPLE, EXAMPLE | {"fall_energy": 57.0}) == ["fall_energy"]


def test_a_missing_figure_disagrees():
    partial = {name: value for name, value in EXAMPLE.items() if name != "rise_delay"}
    assert disagreements(partial, EXAMPLE) == ["rise_delay"]
    assert disagreements(EXAMPLE, partial) == ["rise_delay"]
