"""The mismatch derate against a Monte Carlo of single devices at the kit's mismatch corners."""

import json
import math
import shutil
import statistics
import subprocess
import sys

import pytest

from teal_shift import cards
from teal_shift.equations import mismatch
from teal_shift.errors import InputError

from conftest import ROOT, kit_root, ngspice, run_patched

DEVICES_FOLDER = ROOT / "data/devices"
CORNERS = ("tt27", "ss27")
SUBCIRCUITS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# The input pair and input inverter of the first cut, its reset MN3 and mirror MP1, and the W/8 form of
# the pair in eight fingers, which also shows that the kit's draw takes the total width.
DEVICES = {
    "mn1": ("nmos", 0.6, 0.13, 1),
    "mpi": ("pmos", 1.2, 0.13, 1),
    "pair": ("nmos", 1.2, 0.13, 8),
    "mn3": ("nmos", 0.6, 0.5, 1),
    "mp1": ("pmos", 0.15, 0.5, 1),
}
# The standard deviation of a sample of 400 has a relative error of 1 / sqrt(2 * 399), 3.5 %, so the
# 1.33 band is about nine of those wide.
SAMPLES = 400
SEED = 20
# each gate sits this far below the card's constant-current threshold, in weak inversion
UNDERDRIVE = 0.1

# Listed misses: (corner, device) pairs whose spread is known to leave the band. None is known.
MISSES = set()


def card(corner):
    return cards.load(DEVICES_FOLDER / f"{corner}.json")


def gate_bias(corner, name):
    kind, w, l, fingers = DEVICES[name]
    return round(card(corner).entry(kind, l, w / fingers)["vth"] - UNDERDRIVE, 2)


def samples_deck(corner):
    """Every sample is an instance of its own, since the kit draws agauss afresh for each instance. The
    seed is an option of the netlist, because the draws are made while the netlist is read, before a
    control block could set rndseed."""
    process = card(corner).process
    lines = [f"* mismatch samples, {corner}", f".option seed={SEED}", f".lib cornerMOSlv.lib mos_{process}_mismatch",
             "Vhigh high 0 1.2"]
    probes = []
    for name, (kind, w, l, fingers) in DEVICES.items():
        bias = gate_bias(corner, name)
        size = f"w={w}u l={l}u ng={fingers}"
        if kind == "nmos":
            lines.append(f"Vg{name} g{name} 0 {bias}")
        else:
            lines.append(f"Vg{name} g{name} 0 {1.2 - bias:.3f}")
        for index in range(SAMPLES):
            tag = f"{name}{index}"
            lines.append(f"Vm{tag} d{tag} {'high' if kind == 'nmos' else '0'} 0")
            if kind == "nmos":
                lines.append(f"X{tag} d{tag} g{name} 0 0 {SUBCIRCUITS[kind]} {size}")
            else:
                lines.append(f"X{tag} d{tag} g{name} high high {SUBCIRCUITS[kind]} {size}")
            probes.append(tag)
    lines += [".control", "op"] + [f'echo "{tag} = $&i(vm{tag})"' for tag in probes] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """{corner: {device: standard deviation of ln Id}} over the samples."""
    spreads = {}
    for corner in CORNERS:
        figures = ngspice(samples_deck(corner), tmp_path_factory.mktemp(f"samples_{corner}"))
        spreads[corner] = {}
        for name in DEVICES:
            currents = [abs(figures[f"{name}{index}"]) for index in range(SAMPLES)]
            assert all(current > 0 for current in currents), f"{corner} {name}: a sample carries no current"
            spreads[corner][name] = statistics.stdev(math.log(current) for current in currents)
    return spreads


# The prediction runs as a program of its own, so that the same code serves the package and its patched
# copies. It prints {corner: {device: predicted standard deviation of ln Id}}.
PREDICTION = f"""
import json
from teal_shift import cards
from teal_shift.equations import mismatch
devices = {DEVICES!r}
spreads = {{}}
for corner in {CORNERS!r}:
    card = cards.load({str(DEVICES_FOLDER)!r} + "/" + corner + ".json")
    vt = cards.thermal_voltage(card.temperature)
    spreads[corner] = {{}}
    for name, (kind, w, l, fingers) in devices.items():
        n = card.entry(kind, l, w / fingers)["n"]
        spreads[corner][name] = mismatch.sigma_vth(kind, w, l, fingers, {str(kit_root())!r}) / (n * vt)
print(json.dumps(spreads))
"""


@pytest.fixture(scope="module")
def prediction():
    done = subprocess.run([sys.executable, "-c", PREDICTION], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def outside(prediction, simulation, scale=1.0):
    """(corner, device) pairs whose predicted spread is outside the agreement of the simulated one."""
    return {(corner, name) for corner in CORNERS for name in DEVICES
            if cards.worst_ratio([(prediction[corner][name], scale * simulation[corner][name])])[0] > cards.AGREEMENT}


# comparison with ngspice

def test_spread_of_weak_inversion_current(simulated, prediction, predictions):
    for corner in CORNERS:
        for name in DEVICES:
            ratio = simulated[corner][name] / prediction[corner][name]
            predictions("mismatch, spread of ln Id", f"{name}, {corner}", prediction[corner][name], simulated[corner][name], "",
                        f"{prediction[corner][name] / simulated[corner][name]:.3f}")
            print(f"{corner} {name} at {gate_bias(corner, name)} V: predicted {prediction[corner][name]:.4f}, "
                  f"simulated {simulated[corner][name]:.4f}, ratio {ratio:.3f}")
    missed = outside(prediction, simulated)
    assert missed <= MISSES, f"outside {cards.AGREEMENT}: {sorted(missed)}"


def test_just_past_the_band_fails(simulated):
    everything = {(corner, name) for corner in CORNERS for name in DEVICES}
    for scale, missed in ((1.34, everything), (1 / 1.34, everything), (1.32, set()), (1 / 1.32, set())):
        assert outside(simulated, simulated, scale) == missed


def test_total_width_not_finger_width(simulated, prediction):
    """The eight-finger pair spreads like one finger of the same total width. Read per finger, the kit's
    formula would give sqrt(8) times more, which the simulation refuses."""
    per_finger = mismatch.sigma_vth("nmos", 0.15, 0.13, 1, kit_root()) / mismatch.sigma_vth("nmos", 1.2, 0.13, 8, kit_root())
    assert per_finger == pytest.approx(math.sqrt(8))
    for corner in CORNERS:
        assert cards.worst_ratio([(per_finger * prediction[corner]["pair"], simulated[corner]["pair"])])[0] > cards.AGREEMENT


@pytest.mark.parametrize("patch", ["mismatch_doubled.patch", "mismatch_halved.patch"])
def test_scaled_spread_fails(simulated, tmp_path, patch):
    prediction = run_patched(patch, tmp_path, PREDICTION)
    ratios = [prediction[corner][name] / simulated[corner][name] for corner in CORNERS for name in DEVICES]
    print(f"{patch}: predicted over simulated {min(ratios):.3f} to {max(ratios):.3f}")
    assert outside(prediction, simulated) == {(corner, name) for corner in CORNERS for name in DEVICES}


# model

def test_mobility_spread_is_negligible():
    """factuo adds to the spread of a weak-inversion current in quadrature, by under 1 % for every card entry."""
    for corner in ("tt27", "ss27", "ff27", "ss-40", "ff85"):
        model = card(corner)
        vt = cards.thermal_voltage(model.temperature)
        for kind, device in model.devices.items():
            for length, widths in device["lengths"].items():
                for finger, entry in widths.items():
                    w, l = float(finger), float(length)
                    threshold = mismatch.sigma_vth(kind, w, l, 1, kit_root()) / (entry["n"] * vt)
                    mobility = mismatch.sigma_mobility(kind, w, l, 1, kit_root())
                    assert math.hypot(threshold, mobility) / threshold < 1.01, (corner, kind, length, finger)


def test_derate_and_derated_current():
    assert mismatch.derate(0.01, 1.3, 0.025) == pytest.approx(math.exp(-2.5 * 0.01 / (1.3 * 0.025)))
    assert mismatch.derate(0.0, 1.3, 0.025) == 1.0
    model = card("ss27")
    entry = model.entry("nmos", 0.13, 0.15)
    sigma = mismatch.sigma_vth("nmos", 1.2, 0.13, 8, kit_root())
    expected = model.current("nmos", 0.13, 0.15, 0.35, 1.2, 8) * mismatch.derate(sigma, entry["n"], cards.thermal_voltage(27))
    assert mismatch.derated_current(model, "nmos", 0.13, 0.15, 0.35, 1.2, 8, kit_root()) == pytest.approx(expected)


def test_default_kit_is_the_installed_one():
    assert mismatch.sigma_vth("pmos", 1.2, 0.13) == mismatch.sigma_vth("pmos", 1.2, 0.13, 1, kit_root())


# kit files

@pytest.fixture
def kit_copy(tmp_path):
    for part in (mismatch.PARAMETERS, mismatch.MODELS):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_root() / part, tmp_path / part)
    return tmp_path


def rewrite(folder, part, old, new):
    path = folder / part
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def parameter_line(folder, name):
    return next(line for line in (folder / mismatch.PARAMETERS).read_text().splitlines() if name in line)


def test_reads_the_parameter_and_the_area(kit_copy):
    """delvto_mm of 0.01 V um on a 0.25 um2 device gives 20 mV."""
    rewrite(kit_copy, mismatch.PARAMETERS, parameter_line(kit_copy, "sg13g2_lv_nmos_delvto_mm"),
            ".param sg13g2_lv_nmos_delvto_mm = 0.01")
    assert mismatch.sigma_vth("nmos", 0.5, 0.5, 1, kit_copy) == pytest.approx(0.02)
    assert mismatch.sigma_vth("nmos", 1.0, 0.25, 4, kit_copy) == pytest.approx(0.02)


def test_missing_parameter(kit_copy):
    rewrite(kit_copy, mismatch.PARAMETERS, parameter_line(kit_copy, "sg13g2_lv_pmos_dl_mm"), "")
    with pytest.raises(InputError, match="sg13g2_lv_pmos_dl_mm is missing"):
        mismatch.sigma_vth("nmos", 0.6, 0.13, 1, kit_copy)


@pytest.mark.parametrize("value", ["0.0O39", "''", "0", "-0.0039", "nan"])
def test_garbled_parameter(kit_copy, value):
    rewrite(kit_copy, mismatch.PARAMETERS, parameter_line(kit_copy, "sg13g2_lv_nmos_delvto_mm"),
            f".param sg13g2_lv_nmos_delvto_mm = {value}")
    with pytest.raises(InputError, match="sg13g2_lv_nmos_delvto_mm"):
        mismatch.sigma_vth("nmos", 0.6, 0.13, 1, kit_copy)


@pytest.mark.parametrize("old, new", [
    ("sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1)",
     "sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 3)"),
    ("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w/ng*1e12)"),
    ("factuo='agauss(1, sg13g2_lv_nmos_factuo_mm", "factuo='agauss(1, 2*sg13g2_lv_nmos_factuo_mm"),
])
def test_changed_form(kit_copy, old, new):
    """One changed line among the six of a kind is enough to refuse the file."""
    path = kit_copy / mismatch.MODELS
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match="draws"):
        mismatch.sigma_vth("nmos", 0.6, 0.13, 1, kit_copy)


def test_no_draw_in_the_model_file(kit_copy):
    path = kit_copy / mismatch.MODELS
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "pmos_delvto_mm" not in line))
    with pytest.raises(InputError, match="no delvto of sg13_lv_pmos"):
        mismatch.sigma_vth("pmos", 1.2, 0.13, 1, kit_copy)


@pytest.mark.parametrize("part", [mismatch.PARAMETERS, mismatch.MODELS])
def test_missing_file(kit_copy, part):
    (kit_copy / part).unlink()
    with pytest.raises(InputError, match="does not exist"):
        mismatch.sigma_vth("nmos", 0.6, 0.13, 1, kit_copy)


# sizes and arguments

@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nmos", 0.0, 0.13, 1),
    ("nmos", -0.6, 0.13, 1),
    ("pmos", 1.2, 0.0, 1),
    ("pmos", 1.2, -0.13, 1),
    ("nmos", 1.2, 0.13, 0),
    ("nmos", 1.2, 0.13, 1.5),
    ("nmos", float("nan"), 0.13, 1),
    ("nokit", 0.6, 0.13, 1),
])
def test_refused_size(kind, w, l, fingers):
    with pytest.raises(InputError):
        mismatch.sigma_vth(kind, w, l, fingers, kit_root())
    with pytest.raises(InputError):
        mismatch.sigma_mobility(kind, w, l, fingers, kit_root())


@pytest.mark.parametrize("sigma, n, vt", [(-0.001, 1.3, 0.025), (0.01, 0.0, 0.025), (0.01, 1.3, 0.0),
                                          (0.01, -1.3, 0.025), (float("inf"), 1.3, 0.025)])
def test_refused_derate(sigma, n, vt):
    with pytest.raises(InputError):
        mismatch.derate(sigma, n, vt)
