"""The static current by device: the instrumented netlist, its tables and its report, and one run held
against the plain static bench."""

from concurrent.futures import ThreadPoolExecutor

import pytest

import reference
from conftest import FIRST_CUT, ROOT, built, first_cut_built, kit_root
from teal_shift import crossing, kit, leakage
from teal_shift.errors import InputError

NETLIST = """* level_shifter, extracted by Magic
.subckt level_shifter IN OUT VDDL VDDH VSS
X0 VDDL__label8xt1 IN__label0xt3 inb__a_62_1080t0 VDDL__label8xt0 sg13_lv_pmos ad=0.408p w=1.2u l=0.3u pre_layout=0
X4 VSS__label10xt8 IN__label0xt2 inb__a_62_1080t1 VSS__label10xt15 sg13_lv_nmos ad=55.5f w=0.15u l=0.5u pre_layout=0
X9 VDDH__label9xt1 xr__a_564_222t1 xr__a_564_222t2 VDDH__label9xt0 sg13_lv_pmos w=0.15u l=0.5u pre_layout=0
Rw0 OUT OUT__label1xt0 27.1
.ends
"""


def test_supply_terminals_get_a_source_each():
    text, probes = leakage.instrument(NETLIST)
    assert [(probe.instance, probe.terminal, probe.supply) for probe in probes] == [
        ("X0", "d", "VDDL"), ("X0", "b", "VDDL"), ("X9", "d", "VDDH"), ("X9", "b", "VDDH")]
    assert "vprobe_x0_d VDDL__label8xt1 probe_x0_d 0" in text
    assert "X0 probe_x0_d IN__label0xt3 inb__a_62_1080t0 probe_x0_b sg13_lv_pmos ad=0.408p w=1.2u" in text
    assert "X4 VSS__label10xt8 IN__label0xt2" in text
    assert "Rw0 OUT OUT__label1xt0 27.1" in text


def test_extracted_transistors_are_named_from_the_device_table():
    assert leakage.names(NETLIST) == {"X0": "MPI", "X4": "MNI", "X9": "MP1"}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sg13_lv_pmos ad=0.408p", "sg13_hv_pmos ad=0.408p"), "line 3"),
    (lambda text: text.replace("X4 VSS__label10xt8 IN__label0xt2 inb__a_62_1080t1", "X4 VSS__label10xt8 IN__label0xt2"), "line 4"),
    (lambda text: text.replace(".subckt level_shifter", ".subckt cross_coupled"), "no transistor of level_shifter"),
])
def test_unreadable_netlist_fails(change, message):
    with pytest.raises(InputError, match=message):
        leakage.instrument(change(NETLIST))


def test_transistor_of_no_device_fails():
    with pytest.raises(InputError, match="X9 matches 0 devices"):
        leakage.names(NETLIST.replace("xr__a_564_222t1 xr__a_564_222t2", "q__label4xt2 xr__a_564_222t2"))


BENCH = """.meas tran high_low AVG i(Vhigh) FROM=15u TO=20u
.meas tran low_low AVG i(Vlow) FROM=15u TO=20u
.meas tran high_high AVG i(Vhigh) FROM=35u TO=40u
"""


def test_windows_follow_the_bench():
    expected = {"low": (15e-6, 20e-6), "high": (35e-6, 40e-6)}
    for text in (BENCH, (ROOT / "benches/static.spice").read_text()):
        found = leakage.windows(text)
        assert set(found) == set(expected)
        for state, span in expected.items():
            assert found[state] == pytest.approx(span, rel=1e-12, abs=0)


def test_bench_without_a_window_fails():
    with pytest.raises(InputError, match="no averaging window"):
        leakage.windows(BENCH.replace("high_high AVG i(Vhigh)", "high_high AVG i(Vlow)"))


def table(path, rows):
    path.write_text(" time i(vhigh) probe\n" + "".join(f" {time:.6e} {first:.6e} {second:.6e}\n" for time, first, second in rows))
    return path


def test_average_by_hand(tmp_path):
    """A ramp from 0 to 10 pA over the window averages 5 pA, on unevenly spaced time points, and a step
    held outside the window does not count."""
    rows = [(0.0, 99e-12, 1.0), (1e-6, 0.0, 1.0), (1.5e-6, 2.5e-12, 1.0), (3e-6, 10e-12, 1.0), (4e-6, 99e-12, 3.0)]
    found = leakage.averages(table(tmp_path / "currents.txt", rows), {"low": (1e-6, 3e-6)})
    assert found["low"]["i(vhigh)"] == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert found["low"]["probe"] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("rows, message", [
    ([(0.0, 1.0, 1.0)], "holds no rows"),
    ([(0.0, 1.0, 1.0), (1e-6, 1.0, 1.0), (2e-6, 1.0, 1.0)], "does not cover"),
])
def test_short_table_fails(tmp_path, rows, message):
    with pytest.raises(InputError, match=message):
        leakage.averages(table(tmp_path / "currents.txt", rows), {"low": (1e-6, 3e-6)})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1.500000e-06", "1.5e-06x"), "not numbers"),
    (lambda text: text.replace(" 2.500000e-12", ""), "length differs"),
])
def test_garbled_table_fails(tmp_path, change, message):
    rows = [(0.0, 1.0, 1.0), (1e-6, 0.0, 1.0), (1.5e-6, 2.5e-12, 1.0), (3e-6, 10e-12, 1.0)]
    path = table(tmp_path / "currents.txt", rows)
    path.write_text(change(path.read_text()))
    with pytest.raises(InputError, match=message):
        leakage.averages(path, {"low": (1e-6, 3e-6)})


def test_missing_table_fails(tmp_path):
    with pytest.raises(InputError, match="wrote no table"):
        leakage.averages(tmp_path / "currents.txt", {"low": (1e-6, 3e-6)})


def breakdown(devices, gates):
    pins = {(supply, state): 1e-12 for supply in leakage.SUPPLIES for state in leakage.STATES}
    return leakage.Breakdown("tt", 27, 0.4, pins, devices, gates, dict(pins))


@pytest.mark.parametrize("order", [("MP1", "MP2"), ("MP2", "MP1")])
def test_report_puts_the_largest_first(order):
    values = {"MP1": {"low": 2e-12, "high": -9e-12}, "MP2": {"low": 5e-12, "high": 1e-12}}
    devices = {(name, "VDDH"): values[name] for name in order}
    gates = {name: {"low": abs(values[name]["low"]), "high": abs(values[name]["high"])} for name in order}
    text = leakage.report([breakdown(devices, gates)], "abc1234")
    assert text.index("| MP1 | VDDH | 2 | -9 |") < text.index("| MP2 | VDDH | 5 | 1 |")
    assert text.index("| MP1 | 2 | 9 |") < text.index("| MP2 | 5 | 1 |")
    assert "| VDDH | low | 1 | 7 | 1 | 1.000 |" in text


def test_report_leaves_out_what_is_too_small_to_read():
    devices = {("MP1", "VDDH"): {"low": 0.009e-12, "high": -0.009e-12}, ("MP2", "VDDH"): {"low": 0.011e-12, "high": 0.0}}
    text = leakage.report([breakdown(devices, {})], "abc1234")
    assert "| MP1 |" not in text and "| MP2 | VDDH | 0.011 | 0 |" in text


# one run on the laid-out first cut, against the static bench itself

POINT = ("tt", 27, 1.2)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    netlist = first_cut_built("build/extracted/level_shifter.spice")
    folder = tmp_path_factory.mktemp("leakage")
    spec = kit.read_spec(ROOT / "spec/level_shifter.toml")
    options = crossing.options(ROOT / "signoff/level_shifter.toml")
    with ThreadPoolExecutor(2) as pool:
        found = pool.submit(leakage.measure, netlist, built("build/benches/static.spice"), *POINT, folder / "probes",
                            kit_root(), options, FIRST_CUT, ROOT / "data/devices", spec)
        plain = pool.submit(reference.static, netlist, POINT[0], folder / "plain", vddl=POINT[2])
        return found.result(), plain.result()


def test_pins_hold_the_static_bench(measured):
    """The 0 V sources leave the block as it was, so the pin currents are the static bench's own within 1 %,
    and the devices' sum leaves only the wiring's capacitance to the supply, a few percent."""
    found, plain = measured
    for state in leakage.STATES:
        total = found.pins[("VDDH", state)] + found.pins[("VDDL", state)]
        assert total == pytest.approx(plain[f"current_{state}"], rel=0.01, abs=0)
        assert found.pins[("VDDL", state)] == pytest.approx(plain[f"vddl_{state}"], rel=0.01, abs=0)
        for supply in leakage.SUPPLIES:
            summed = sum(values[state] for (_, rail), values in found.devices.items() if rail == supply)
            assert summed == pytest.approx(found.pins[(supply, state)], rel=0.05, abs=0)


def test_gates_on_inb_draw_most_of_vddl(measured):
    """With IN low at VDDL 1.2 V, MPI passes the VDDL pin's current, and most of it leaves through the gates
    of MN3 and MN4 on INB, and MPI's own."""
    found, _ = measured
    vddl = found.pins[("VDDL", "low")]
    assert found.devices[("MPI", "VDDL")]["low"] == pytest.approx(vddl, rel=0.01, abs=0)
    gates = sum(found.gates[name]["low"] for name in ("MN3", "MN4", "MPI"))
    assert 0.6 * vddl < gates < vddl
