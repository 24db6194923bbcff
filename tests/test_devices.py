"""Device cards against ngspice, against second methods and published values, and the characterisation's runs."""

import math
import os
import re
import stat
import subprocess
import sys

import pytest

from teal_shift import cards, characterise, kit
from teal_shift.errors import InputError

from conftest import KIT, ROOT, TRUTH, kit_root, made_up_sweeps, ngspice

DEVICES = ROOT / "data/devices"
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATES = (0.0, 0.35, 1.2)
DRAINS = (characterise.VDS_LOW, characterise.VDDH)
# The middle Vds of the block: 0.2 V and 0.4 V within the swing of the VDDL devices, 0.65 V at MN1 and MN4.
MIDDLE = (0.2, 0.4, 0.65)
# Reverse body biases of the enables MN2 and MN5, whose source sits at A1 or A2.
BODY = (0.3, 0.65)

# Listed misses: {(corner, kind, length, finger, vgs, vds, vsb): factor reached} for points where the card is
# known to leave the band. None is known at tt or ss.
MISSES = {}


def card(corner):
    return cards.load(DEVICES / f"{corner}.json")


def name(kind, length, finger, vgs, vds, vsb=0.0):
    return (f"{kind}_{round(length * 1000)}_{round(finger * 1000)}_{round(vgs * 1000)}_{round(vds * 1000)}"
            f"_{round(vsb * 1000)}")


def operating_points(process):
    """A deck of its own, unlike the characterisation's: each device sits alone between its own sources, and
    the pMOS devices have their source at VDDH and their body at VDDH plus the bias. It prints the drain
    current of every device at each point."""
    lines = [f"* card check, process {process}", f".lib cornerMOSlv.lib mos_{process}", ".option reltol=1e-6 abstol=1e-15",
             "Vhigh vh 0 1.2"]
    probes = []
    for kind, length, finger in characterise.devices(kit_root()):
        tag = f"{kind}_{round(length * 1000)}_{round(finger * 1000)}"
        if kind == "nmos":
            lines += [f"Vg{tag} g{tag} 0 0", f"Vd{tag} d{tag} 0 1.2", f"Vb{tag} 0 b{tag} 0",
                      f"X{tag} d{tag} g{tag} 0 b{tag} {KINDS[kind]} w={finger}u l={length}u ng=1"]
        else:
            lines += [f"Vg{tag} vh g{tag} 0", f"Vd{tag} vh d{tag} 1.2", f"Vb{tag} b{tag} vh 0",
                      f"X{tag} d{tag} g{tag} vh b{tag} {KINDS[kind]} w={finger}u l={length}u ng=1"]
        probes.append((kind, length, finger, tag))
    lines.append(".control")
    for vsb in (0.0, *BODY):
        lines += [f"alter vb{tag} dc={vsb}" for *_, tag in probes]
        for vds in sorted((*DRAINS, *MIDDLE)):
            lines += [f"alter vd{tag} dc={vds}" for *_, tag in probes]
            for vgs in GATES:
                lines += [f"alter vg{tag} dc={vgs}" for *_, tag in probes]
                lines.append("op")
                for kind, length, finger, tag in probes:
                    lines.append(f'echo "{name(kind, length, finger, vgs, vds, vsb)} = $&i(vd{tag})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return {process: ngspice(operating_points(process), tmp_path_factory.mktemp(f"points_{process}"))
            for process in ("tt", "ss")}


def compare(simulated, process, kind, drains, biases):
    """(card, simulated) pairs and their points for every device of a type at GATES, `drains` and `biases`."""
    model = card(f"{process}27")
    pairs, points = [], []
    for _, length, finger in (device for device in characterise.devices(kit_root()) if device[0] == kind):
        for vsb in biases:
            for vds in drains:
                for vgs in GATES:
                    value = abs(simulated[process][name(kind, length, finger, vgs, vds, vsb)])
                    pairs.append((model.current(kind, length, finger, vgs, vds, vsb=vsb), value))
                    points.append((f"{process}27", kind, length, finger, vgs, vds, vsb))
    return pairs, points


def hold(pairs, points, label):
    outside = {point: round(cards.worst_ratio([pair])[0], 3) for pair, point in zip(pairs, points)
               if cards.worst_ratio([pair])[0] > cards.AGREEMENT}
    assert set(outside) <= set(MISSES), f"outside {cards.AGREEMENT}: {outside}"
    factor, index = cards.worst_ratio(pairs)
    print(f"{label}: worst factor {factor:.3f} at {points[index]}, card {pairs[index][0]:.4g} A, ngspice {pairs[index][1]:.4g} A")


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_card_holds_ngspice(simulated, process, kind):
    """Every length and finger width and the rated cell's device, at Vgs of 0, 0.35 V and 1.2 V and both
    Vds of the chord, within the agreement."""
    rated = [device for device in characterise.rated_devices(kit_root()) if device[0] == kind]
    pairs, points = compare(simulated, process, kind, DRAINS, (0.0,))
    assert len(pairs) == (4 * 4 + len(rated)) * 3 * 2
    hold(pairs, points, f"{process} {kind}")
    own = [i for i, point in enumerate(points) if (kind, *point[2:4]) in rated]
    factor, index = cards.worst_ratio([pairs[i] for i in own])
    print(f"{process} {kind} rated cell: worst factor {factor:.3f} at {points[own[index]]}")


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_card_holds_ngspice_at_middle_drain(simulated, process, kind):
    """The same devices and gate voltages at Vds of 0.2, 0.4 and 0.65 V, where the DIBL knee decides."""
    rated = [device for device in characterise.rated_devices(kit_root()) if device[0] == kind]
    pairs, points = compare(simulated, process, kind, MIDDLE, (0.0,))
    assert len(pairs) == (4 * 4 + len(rated)) * 3 * 3
    hold(pairs, points, f"{process} {kind} middle Vds")


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_card_holds_ngspice_with_body_bias(simulated, process, kind):
    """The same devices and gate voltages at every Vds above, with the body reverse-biased by 0.3 and 0.65 V."""
    rated = [device for device in characterise.rated_devices(kit_root()) if device[0] == kind]
    pairs, points = compare(simulated, process, kind, sorted((*DRAINS, *MIDDLE)), BODY)
    assert len(pairs) == (4 * 4 + len(rated)) * 3 * 5 * 2
    hold(pairs, points, f"{process} {kind} body bias")
    enable = [i for i, point in enumerate(points) if point[1:4] == ("nmos", 0.13, 0.3)]
    if enable:
        factor, index = cards.worst_ratio([pairs[i] for i in enable])
        print(f"{process} enable 0.3/0.13: worst factor {factor:.3f} at {points[enable[index]]}")


@pytest.mark.parametrize("drains, biases", [(DRAINS, (0.0,)), (MIDDLE, (0.0,)), (sorted((*DRAINS, *MIDDLE)), BODY)])
def test_card_does_not_hold_a_scaled_simulation(simulated, drains, biases):
    """Each comparison fails when the simulated currents are 1.34 times larger, or smaller."""
    pairs, _ = compare(simulated, "tt", "nmos", drains, biases)
    for scale in (1.34, 1 / 1.34):
        assert cards.worst_ratio([(model, scale * value) for model, value in pairs])[0] > cards.AGREEMENT


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_enable_with_its_source_raised(process, tmp_path):
    """The enable MN2 as the block biases it, with the gate at VDDH, the source at A1 and the body at VSS,
    80 mV across the device, against the card at Vgs = VDDH - A1 and Vsb = A1. The comparison above lowers
    the body instead, so this one also holds the sign of the bias."""
    sources = (0.65, 0.8, 0.95)
    lines = [f"* enable, process {process}", f".lib cornerMOSlv.lib mos_{process}", ".option reltol=1e-6 abstol=1e-15",
             "Vg g 0 1.2", "Vs s 0 0", "Vd d 0 0", "X1 d g s 0 sg13_lv_nmos w=0.3u l=0.13u ng=1", ".control"]
    for source in sources:
        lines += [f"alter vs dc={source}", f"alter vd dc={source + 0.08:g}", "op", f'echo "enable_{round(source * 1000)} = $&i(vd)"']
    lines += [".endc", ".end"]
    figures = ngspice("\n".join(lines) + "\n", tmp_path)
    model = card(f"{process}27")
    pairs = [(model.current("nmos", 0.13, 0.3, 1.2 - source, 0.08, vsb=source), abs(figures[f"enable_{round(source * 1000)}"]))
             for source in sources]
    for (predicted, value), source in zip(pairs, sources):
        print(f"{process} enable, source {source} V: card {predicted:.4g} A, ngspice {value:.4g} A")
    assert cards.worst_ratio(pairs)[0] <= cards.AGREEMENT, pairs


GATED = [("nmos", 0.13, 0.15), ("nmos", 0.13, 0.6), ("nmos", 0.5, 0.3), ("pmos", 0.13, 0.3), ("pmos", 0.13, 1.2),
              ("pmos", 0.5, 0.6)]


@pytest.mark.parametrize("vgs", [0.35, 0.8, 1.2])
@pytest.mark.parametrize("process", ["tt", "ss"])
def test_gate_current_of_an_on_device(process, vgs, tmp_path):
    """The current of the gate source into a device with `vgs` on its gate and source, drain and body at
    0 V, against the card's gate current. VDDH sits across the on devices of the latch, and VDDL across
    the resets and the input pair while INB is high. The card takes it from its gate sweep at steps of
    0.1 V, so at 0.35 V this holds the interpolation between two steps as well as the area scaling."""
    # An abstol of 1e-18 leaves the operating point unsolved at ss and 0.8 V, gmin and source stepping
    # failing both, so we take 1e-16, a tenth of the least current here.
    lines = [f"* gate current, process {process}", f".lib cornerMOSlv.lib mos_{process}", ".option reltol=1e-6 abstol=1e-16"]
    for index, (kind, length, finger) in enumerate(GATED):
        sign = 1 if kind == "nmos" else -1
        lines += [f"Vg{index} g{index} 0 {sign * vgs}", f"X{index} 0 g{index} 0 0 {KINDS[kind]} w={finger}u l={length}u ng=1"]
    lines += [".control", "op"] + [f'echo "gate{index} = $&i(vg{index})"' for index in range(len(GATED))]
    lines += [".endc", ".end"]
    figures = ngspice("\n".join(lines) + "\n", tmp_path)
    model = card(f"{process}27")
    pairs = [(model.gate_current(kind, length, finger, vgs), abs(figures[f"gate{index}"]))
             for index, (kind, length, finger) in enumerate(GATED)]
    for (predicted, value), device in zip(pairs, GATED):
        print(f"{process} {device} at {vgs} V: card {predicted:.4g} A, ngspice {value:.4g} A")
    assert cards.worst_ratio(pairs)[0] <= cards.AGREEMENT, pairs


# second methods

def second_method_deck():
    """gm and Id that PSP reports, for the 1.2/1 um devices at tt, at VDDH and at the low Vds."""
    return f"""* second method
.lib cornerMOSlv.lib mos_tt
Vg g 0 0
Vd d 0 1.2
Xn d g 0 0 sg13_lv_nmos w=1.2u l=1u ng=1
Vs s 0 1.2
Egate gp 0 s g 1
Edrain dp 0 s d 1
Xp dp gp s s sg13_lv_pmos w=1.2u l=1u ng=1
.control
save @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[ids]
set wr_singlescale
dc vg 0 1.2 0.005
wrdata high.txt @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[ids]
alter vd dc={characterise.VDS_LOW}
dc vg 0 1.2 0.005
wrdata low.txt @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[ids]
.endc
.end
"""


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    ngspice(second_method_deck(), folder)
    tables = {}
    for side in ("high", "low"):
        rows = [[float(value) for value in line.split()] for line in (folder / f"{side}.txt").read_text().splitlines() if line.strip()]
        assert len(rows) == 241 and all(len(row) == 5 for row in rows)
        tables[side] = {"vgs": [row[0] for row in rows],
                        "nmos": ([abs(row[1]) for row in rows], [abs(row[2]) for row in rows]),
                        "pmos": ([abs(row[3]) for row in rows], [abs(row[4]) for row in rows])}
    return tables


def ekv_threshold(entry, vds, temperature=27):
    """The gate voltage at which the card's pinch-off voltage is zero without body bias: the sEKV threshold VT0."""
    vt = cards.thermal_voltage(temperature)
    n = cards.slope(entry, vds, characterise.VDS_LOW, characterise.VDDH)
    return (entry["vth"] + n * vt * math.log(entry["ispec"] / entry["i0"])
            + n / entry["n"] * cards.dibl_shift(entry, vds, characterise.VDS_LOW, characterise.VDDH))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_slope_factor_against_gm_over_id(second, kind):
    """n of the card against 1 / (VT max gm/Id) from PSP's own gm, within 3 %."""
    gm, ids = second["high"][kind]
    n = 1 / (cards.thermal_voltage(27) * max(g / i for g, i in zip(gm, ids)))
    assert card("tt27").entry(kind, 1.0, 1.2)["n"] == pytest.approx(n, rel=0.03)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_threshold_against_linear_extrapolation(second, kind):
    """At the low Vds, the tangent at the gm maximum crosses zero current at VT0 + Vds/2 for a long device.
    The card's EKV threshold is held within 20 mV of that: the tangent sits above VT0 by about (n - 1) Vds / 2
    plus what mobility degradation moves it, which is under 15 mV here."""
    vgs = second["low"]["vgs"]
    gm, ids = second["low"][kind]
    peak = max(range(len(gm)), key=gm.__getitem__)
    extrapolated = vgs[peak] - ids[peak] / gm[peak] - characterise.VDS_LOW / 2
    assert ekv_threshold(card("tt27").entry(kind, 1.0, 1.2), characterise.VDS_LOW) == pytest.approx(extrapolated, abs=0.02)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_threshold_is_the_constant_current_point(kind, tmp_path):
    """At the card's Vth and VDDH, ngspice carries the threshold current density within 3 %."""
    entry = card("tt27").entry(kind, 0.13, 1.2)
    deck = f"""* constant current
.lib cornerMOSlv.lib mos_tt
Vd d 0 {1.2 if kind == 'nmos' else -1.2}
Vg g 0 {entry['vth'] if kind == 'nmos' else -entry['vth']}
X1 d g 0 0 {KINDS[kind]} w=1.2u l=0.13u ng=1
.control
op
echo "density = $&i(vd)"
.endc
.end
"""
    density = abs(ngspice(deck, tmp_path)["density"]) / (1.2 / 0.13)
    assert density == pytest.approx(characterise.THRESHOLD_CURRENT, rel=0.03)


# Published long-channel sEKV values for this process. The cards' widest finger at L = 1 um is compared at
# VDDH, since the sEKV method reads VT0 and n in saturation. Across our four finger widths at L = 1 um the
# cards spread by 3 % in n and 14 mV in VT0, and the published values stand for a long device of a width we
# do not know, so we allow 5 % and 25 mV. A factor of 2 in either is far outside.
PUBLISHED = {"nmos": (1.22, 0.246), "pmos": (1.23, 0.365)}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_long_channel_against_published_sekv(kind):
    entry = card("tt27").entry(kind, 1.0, 1.2)
    n, threshold = PUBLISHED[kind]
    assert entry["n"] == pytest.approx(n, rel=0.05)
    assert ekv_threshold(entry, characterise.VDDH) == pytest.approx(threshold, abs=0.025)


def oxide_thickness(kind):
    text = (kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    values = set(re.findall(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", text))
    assert len(values) == 1, f"the kit gives {kind} toxo as {values}"
    return float(values.pop())


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_capacitance_against_oxide(kind):
    """In strong inversion (Vgs 1.2 V, low Vds) the intrinsic gate capacitance of a 1.2/1 um device per drawn
    area is eps_ox / tox less the share of the inversion-layer centroid and gate depletion, which add 0.5 to
    1 nm to the kit's 2.0 to 2.2 nm, and less 6 % for the effective length. That puts it between 0.6 and 0.95
    of eps_ox / tox: for the nMOS, 2.24 nm gives 15.4 fF/um2."""
    oxide = 3.9 * 8.854e-12 / oxide_thickness(kind)
    model = card("tt27")
    per_area = model.gate_capacitance(kind, 1.0, 1.2, 1.2, characterise.VDS_LOW) / (1.2e-6 * 1e-6)
    assert 0.6 < per_area / oxide < 0.95, f"{per_area * 1e3:.2f} fF/um2 against {oxide * 1e3:.2f} fF/um2"
    assert oxide_thickness("nmos") == pytest.approx(2.2404e-9)


# runs

def test_one_model_load_per_process_corner(tmp_path):
    """Each process corner is one ngspice process, and each opens the kit's corner library once."""
    real = subprocess.run(["which", "ngspice"], capture_output=True, text=True).stdout.strip()
    assert real, "ngspice is not on PATH"
    assert subprocess.run(["which", "strace"], capture_output=True).returncode == 0, "strace is not on PATH"
    wrapper = tmp_path / "bin/ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'#!/bin/sh\nexec strace -f -e trace=openat -o "{tmp_path}/trace.$(basename "$PWD").$$" {real} "$@"\n')
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    env = os.environ | {"PATH": f"{wrapper.parent}:{os.environ['PATH']}"}
    code = ("import sys; from teal_shift import characterise, kit; "
            "characterise.simulate(sys.argv[1], kit.kit_path('ihp-sg13g2'), 2)")
    done = subprocess.run([sys.executable, "-c", code, str(tmp_path / "runs")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    traces = sorted(tmp_path.glob("trace.*"))
    assert len(traces) == len(characterise.PROCESSES)
    loads = {}
    for trace in traces:
        opened = re.findall(r'openat\([^"]*"[^"]*/cornerMOSlv\.lib", [^)]*\) = \d+', trace.read_text())
        loads[trace.name.split(".")[1]] = len(opened)
    assert loads == {process: 1 for process in characterise.PROCESSES}


def test_missing_ngspice(tmp_path):
    env = os.environ | {"PATH": str(tmp_path)}
    code = "from teal_shift.cli import main; raise SystemExit(main(['characterise', '--out', 'x', '--folder', 'y']))"
    done = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=env | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert done.returncode == 2
    assert "ngspice is not on PATH" in done.stderr


def test_process_not_in_kit(tmp_path):
    with pytest.raises(InputError, match="'zz' is not in the kit"):
        characterise.characterise(tmp_path / "cards", tmp_path / "runs", kit.kit_path(KIT), processes={"zz": (27,)})


def test_kit_nokit(tmp_path):
    code = "from teal_shift.cli import main; raise SystemExit(main(['characterise', '--kit', 'nokit', '--out', 'x', '--folder', 'y']))"
    done = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert done.returncode == 2
    assert "kit 'nokit' is not supported" in done.stderr


def test_ngspice_error_fails(tmp_path):
    fake = tmp_path / "bin/ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: sg13_lv_nmos'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    code = ("import sys; from teal_shift import characterise, kit; "
            "characterise.simulate(sys.argv[1], kit.kit_path('ihp-sg13g2'), 1, {'tt': (27,)})")
    done = subprocess.run([sys.executable, "-c", code, str(tmp_path / "runs")], cwd=ROOT,
                          env=os.environ | {"PATH": f"{fake.parent}:{os.environ['PATH']}"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "process tt: ngspice failed: Error: unknown subckt" in done.stderr


def sweep_text():
    names = characterise.vectors(kit_root())
    rows = [" ".join(["v-sweep", *names])]
    steps = round((characterise.VDDH - characterise.START) / characterise.STEP) + 1
    for i in range(steps):
        rows.append(" ".join([f"{characterise.START + i * characterise.STEP:.6e}"] + ["1e-9"] * len(names)))
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "is empty"),
    (lambda text: text.replace("v-sweep", "v-sweep extra", 1), "columns"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "rows"),
    (lambda text: text.replace("1e-9", "garbled", 1), "not numbers"),
    (lambda text: text.replace("1e-9 ", "", 1), "short line"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    path = tmp_path / "sweep.txt"
    path.write_text(change(sweep_text()))
    with pytest.raises(InputError, match=message):
        characterise.read_sweep(path, kit_root())


def test_good_stand_in_sweep_reads(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text())
    assert len(characterise.read_sweep(path, kit_root())["v-sweep"]) == 151


def test_missing_sweep(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        characterise.read_sweep(tmp_path / "sweep.txt", kit_root())


# the rated cell's devices, read from the kit's cell netlist

def cell_library(folder, change):
    """A stand-in kit folder that holds only the cell netlist, with `change` applied to the sg13g2_inv_1
    subcircuit and the other cells left as they are."""
    text = (kit_root() / characterise.CELL_LIBRARY).read_text()
    cell = re.search(rf"(?ms)^\.subckt {characterise.RATED_CELL} .*?^\.ends$", text)
    assert cell, f"the kit's cell netlist has no {characterise.RATED_CELL}"
    path = folder / characterise.CELL_LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(cell[0], change(cell[0])))
    return folder


def test_rated_devices_are_the_kit_inverter():
    assert characterise.rated_devices(kit_root()) == [("nmos", 0.13, 0.74), ("pmos", 0.13, 1.12)]


def test_rated_width_follows_the_kit_file(tmp_path):
    """A copy of the cell netlist with the nMOS at 0.5 um gives that width, and the deck draws it."""
    def narrower(cell):
        assert "w=740.00n" in cell
        return cell.replace("w=740.00n", "w=500.00n")
    folder = cell_library(tmp_path, narrower)
    assert characterise.rated_devices(folder) == [("nmos", 0.13, 0.5), ("pmos", 0.13, 1.12)]
    assert "xnmos_130_500 dnmos_130_500 g 0 bn sg13_lv_nmos w=0.5u l=0.13u ng=1" in characterise.deck("tt", (27,), folder)


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.replace("sg13g2_inv_1 ", "sg13g2_inv_x ", 1), "has no subcircuit sg13g2_inv_1"),
    (lambda cell: re.sub(r"(?m)^XP0 .*\n", "", cell), "has no sg13_lv_pmos"),
    (lambda cell: cell.replace("w=740.00n", "w=7x40n"), "is not a number"),
    (lambda cell: cell.replace("w=740.00n", "wide=740.00n"), "w or l is missing"),
    (lambda cell: cell.replace("ng=1", "ng=2", 1), "2 fingers where the cards hold one"),
    (lambda cell: cell.replace("XP0 ", "XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n\nXP1 ", 1), "more than one"),
])
def test_rated_cell_that_cannot_be_read_fails(tmp_path, change, message):
    folder = cell_library(tmp_path, change)
    with pytest.raises(InputError, match=message):
        characterise.rated_devices(folder)
    with pytest.raises(InputError, match=message):
        characterise.deck("tt", (27,), folder)


def test_cell_netlist_missing(tmp_path):
    with pytest.raises(InputError, match="cell netlist .* does not exist"):
        characterise.rated_devices(tmp_path)


# report

def test_devices_document_holds_the_cards_tables():
    text = (ROOT / "doc/devices.md").read_text()
    assert characterise.report(DEVICES) in text
    assert characterise.report_bias(DEVICES) in text


# overlap and junction against the kit's parameters and a second simulation

def kit_parameter(kind, parameter):
    """The first number of a parameter in the kit's model card of sg13g2_lv_KIND_psp."""
    text = (kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    section = re.search(rf"(?ms)^\.model sg13g2_lv_{kind}_psp psp103va.*?(?=^\.model)", text)
    assert section, f"no model card for {kind}"
    found = re.search(rf"\b{parameter}\s*=\s*'?\(?\s*([0-9.]+(?:e[+-]?\d+)?)", section[0], re.IGNORECASE)
    assert found, f"no {parameter} in the {kind} card"
    return float(found[1])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_overlap_against_hand_calculation(kind):
    """With the gate at 1.2 V and Vds of 50 mV the overlap region is inverted, so the overlap per width is
    eps_ox LOV / TOXOV plus the outer fringe CFRW per um: for the nMOS 0.45 + 0.20 fF/um."""
    hand = 3.9 * 8.854e-12 * kit_parameter(kind, "lov") / kit_parameter(kind, "toxovo") + kit_parameter(kind, "cfrw") / 1e-6
    per_width = card("tt27").overlap_capacitance(kind, 0.13, 1.2, 1.2, characterise.VDS_LOW) / 1.2e-6
    assert per_width == pytest.approx(hand, rel=0.1)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_junction_against_kit_parameters(kind):
    """At a reverse bias of 50 mV the area term is CJORBOT (1 + V/VBIRBOT)^-PBOT. The card's perimeter term
    lumps the STI edge and the gate edge, so it lies between CJORSTI and CJORGAT at that bias."""
    junction = card("tt27").devices[kind]["junction"]
    bias = characterise.VDS_LOW
    area = kit_parameter(kind, "cjorbot") * (1 + bias / kit_parameter(kind, "vbirbot")) ** -kit_parameter(kind, "pbot")
    assert junction["area"][0] == pytest.approx(area, rel=0.1)
    edges = sorted([kit_parameter(kind, "cjorsti") * (1 + bias / kit_parameter(kind, "vbirsti")) ** -kit_parameter(kind, "psti"),
                    kit_parameter(kind, "cjorgat") * (1 + bias / kit_parameter(kind, "vbirgat")) ** -kit_parameter(kind, "pgat")])
    assert 0.9 * edges[0] <= junction["perimeter"][0] <= 1.1 * edges[1]


def test_junction_at_a_width_not_fitted(tmp_path):
    """PSP's drain junction capacitance of a 0.45 um finger at Vds of 1.2 V against the card, within 5 %."""
    deck = """* junction
.lib cornerMOSlv.lib mos_tt
Vd d 0 1.2
X1 d 0 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1
.control
op
echo "junction = $&@n.x1.nsg13_lv_nmos[cjd]"
.endc
.end
"""
    simulated = ngspice(deck, tmp_path)["junction"]
    area, perimeter = cards.single_finger_diffusion(0.45)
    assert card("tt27").junction_capacitance("nmos", area, perimeter, 1.2) == pytest.approx(simulated, rel=0.05, abs=0)


# fitting steps on made-up curves

def test_crossing_of_an_exponential():
    """1 nA per square times exp(Vgs / 50 mV) reaches 100 nA at 50 mV ln 100 = 230.3 mV."""
    gate = [characterise.START + i * characterise.STEP for i in range(151)]
    density = [1e-9 * math.exp(vgs / 0.05) for vgs in gate]
    assert characterise.crossing(gate, density, 1e-7) == pytest.approx(0.05 * math.log(100), abs=1e-9)
    with pytest.raises(InputError, match="never reaches"):
        characterise.crossing(gate, [1e-12] * len(gate), 1e-7)


def test_fit_recovers_a_made_up_device():
    """Currents drawn from the model with known terms are fitted back: n, n_low, DIBL and the body term within
    2 %, and the knee, the DIBL's growth, the surface potential and the depletion term within 10 %. The card
    then gives the same currents within 2 % without body bias and within 5 % with it, where the body term,
    read at one current density, meets the smooth turn of the slope near threshold. A channel without
    leakage leaves no floor."""
    squares, width = 0.6 / 0.13, 0.6e-6
    gate, currents, figures = made_up_sweeps(TRUTH, squares)
    fitted = characterise.fit_current(gate, currents, figures, squares, width, 27)
    tolerances = {"n": 0.02, "n_low": 0.02, "dibl": 0.02, "body": 0.02, "knee": 0.1, "dibl_body": 0.1, "surface": 0.1,
                  "depletion": 0.1}
    for field, tolerance in tolerances.items():
        assert fitted[field] == pytest.approx(TRUTH[field], rel=tolerance), field
    for (vds, vsb), current in currents.items():
        pairs = [(squares * cards.channel_current(fitted, vgs, vds, 27, characterise.VDDH, characterise.VDS_LOW, vsb), current[i])
                 for i, vgs in enumerate(gate) if vgs >= 0]
        assert cards.worst_ratio(pairs)[0] < (1.05 if vsb else 1.02), (vds, vsb)
    assert fitted["floor_low"] == fitted["floor_high"] == 0 and fitted["floor_middle"] == [0.0, 0.0]
    assert fitted["junction_leakage"] == [0.0] * 6


def test_fit_needs_a_weak_inversion_window():
    """A device already on at the start of the sweep leaves no weak-inversion window, which is an error."""
    gate = [characterise.START + i * characterise.STEP for i in range(151)]
    ramp = [1e-8 * (1 + vgs - characterise.START) for vgs in gate]
    figures = {bias: {"ids": ramp, "ijd": ramp} for bias in characterise.SWEEPS}
    with pytest.raises(InputError):
        characterise.fit_current(gate, {bias: ramp for bias in characterise.SWEEPS}, figures, 1.0, 1e-6, 27)


def test_fit_needs_a_threshold_that_rises_with_body_bias():
    """Body-biased sweeps equal to the unbiased one leave no body effect to fit, which is an error."""
    squares = 0.6 / 0.13
    gate, currents, figures = made_up_sweeps(TRUTH, squares)
    currents |= {(characterise.VDDH, vsb): currents[(characterise.VDDH, 0.0)] for vsb in characterise.BODY_BIAS}
    with pytest.raises(InputError, match="does not rise with reverse body bias"):
        characterise.fit_current(gate, currents, figures, squares, 0.6e-6, 27)


@pytest.mark.parametrize("knee", [0.3, 0.9, 4.0])
def test_knee_from_exact_shifts(knee):
    entry = {"dibl": 0.05, "knee": knee, "dibl_body": 0.0}
    rises = {vds: cards.dibl_shift(entry, vds, characterise.VDS_LOW, characterise.VDDH) for vds in characterise.VDS_MIDDLE}
    assert characterise.fit_knee(0.05, rises) == pytest.approx(knee, rel=1e-4)


def test_straight_shifts_give_the_largest_knee():
    rises = {vds: 0.05 * (characterise.VDDH - vds) for vds in characterise.VDS_MIDDLE}
    assert characterise.fit_knee(0.05, rises) > 0.5 * characterise.KNEE_RANGE[1]


def test_body_from_exact_shifts():
    entry = {"body": 0.3, "surface": 0.85}
    rises = {vsb: cards.body_shift(entry, vsb) for vsb in characterise.BODY_BIAS}
    body, surface = characterise.fit_body(rises)
    assert body == pytest.approx(0.3, rel=1e-4) and surface == pytest.approx(0.85, rel=1e-4)


def test_depletion_must_lower_the_slope():
    with pytest.raises(InputError, match="does not fall"):
        characterise.fit_depletion(1.3, {0.6: 1.31, 1.2: 1.32}, 0.8)
