"""Wiring capacitance per net: the extraction parser, the layout's wire lengths and the estimate from them."""

import hashlib
import json
import os
import shutil
import struct
import subprocess

import pytest

from teal_shift.cards import AGREEMENT
from teal_shift.equations import wiring
from teal_shift.errors import InputError

from conftest import ROOT, built, first_cut_built, kit_root, run_patched

SMALL = ROOT / "tests/cases/wiring_small.spice"
EXTRACTED = "build/extracted/level_shifter.spice"
LENGTHS = "build/gds/level_shifter.wires.json"
FEMTO = 1e-15

# Listed misses of the estimate per net. On the first cut (make build/gds/level_shifter.gds and make
# build/extracted/level_shifter.spice) A1 and A2 read 0.53 and 0.52 of the extraction, P5 and P7 0.26.
# Each of these nets is one or two strips and nothing else, and most of its extracted capacitance is the
# coupling of those strips to the gates and strips beside them, which the estimate leaves to the fringe.
MISSES = {"A1", "A2", "P5", "P7"}


def outside(ratios):
    return {net for net, ratio in ratios.items() if max(ratio, 1 / ratio) > AGREEMENT}


def femtofarads(figures):
    return {net: round(value / FEMTO, 6) for net, value in figures.items() if value}


# a small extraction whose sums are known in advance

def test_small_netlist_by_hand():
    """Q-QB counts on both, Q-VSS and QB-VDDH on the signal net, VDDH-VSS on both supplies, and the
    capacitor inside VR nowhere. The XR-INB capacitor is continued on a second line."""
    assert femtofarads(wiring.extracted(SMALL)) == {
        "Q": 3.0, "QB": 1.5, "IN": 0.3, "INB": 0.55, "XR": 0.25, "ENR": 0.1, "VDDH": 0.4, "VSS": 0.4}


def test_small_netlist_covers_every_net():
    figures = wiring.extracted(SMALL)
    assert list(figures) == wiring.nets()
    assert set(wiring.nets()) == {"IN", "OUT", "VDDL", "VDDH", "VSS", "INB", "A1", "A2", "XR", "XF", "VR", "VF",
                                  "P5", "P7", "Q", "QB", "ENR", "ENF"}


def test_small_netlist_sum():
    """5.55 fF of capacitors, less 1 fF inside VR, plus 1.55 fF between two signal nets counted again, plus
    0.4 fF between two supplies counted again, gives the 6.5 fF of the per-net figures."""
    elements = wiring.capacitors(SMALL)
    assert sum(farads for *_, farads in elements) / FEMTO == pytest.approx(5.55)
    assert sum(wiring.extracted(SMALL).values()) / FEMTO == pytest.approx(5.55 - 1.0 + 1.55 + 0.4)


@pytest.mark.parametrize("old, new, message", [
    ("Cw2 qb__a_12_34n0 VDDH__label9xt0 0.5f", "Cw2 qb__a_12_34n0 VDDH__label9xt0", "needs two nodes and a value"),
    ("Cw2 qb__a_12_34n0 VDDH__label9xt0 0.5f", "Cw2 qb__a_12_34n0 VDDH__label9xt0 0.5fF", "is not a capacitance"),
    ("Cw7 enr__label2xt0", "Cw7 zz__a_1_2n0", "belongs to no net"),
    (".subckt level_shifter", ".subckt cross_coupled", "holds no subcircuit level_shifter"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    (tmp_path / "bad.spice").write_text(text.replace(old, new))
    with pytest.raises(InputError, match=message):
        wiring.extracted(tmp_path / "bad.spice")


def test_netlist_without_capacitors(tmp_path):
    lines = [line for line in SMALL.read_text().splitlines() if not line.startswith(("Cw", "+"))]
    (tmp_path / "bare.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="holds no capacitor"):
        wiring.extracted(tmp_path / "bare.spice")


def test_missing_netlist(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        wiring.extracted(tmp_path / "none.spice")


# extraction of the block

def test_extraction_of_the_block(tmp_path):
    """Every net of the block carries wiring in signoff's extraction. The per-net figures add up to the
    wiring_fF that signoff's pex reports, plus once more every capacitor between two signal nets or
    between two supplies."""
    path = built(EXTRACTED)
    figures = wiring.extracted(path)
    assert {net for net, farads in figures.items() if farads > 0} == set(wiring.nets())

    built("build/gds/level_shifter.gds")
    built("build/netlist/level_shifter.spice")
    out = tmp_path / "pex"
    done = subprocess.run(["signoff", "run", "signoff/level_shifter.toml", "--only", "pex", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    reported = json.loads((out / "report.json").read_text())["figures"]["level_shifter.wiring_fF"]

    elements = wiring.capacitors(path)
    total = sum(farads for *_, farads in elements)
    twice = sum(farads for first, second, farads in elements if first != second and
                (first in wiring.SUPPLIES) == (second in wiring.SUPPLIES))
    inside = sum(farads for first, second, farads in elements if first == second)
    # signoff's own sum parts from ours in the sixth digit
    assert total / FEMTO == pytest.approx(reported, rel=1e-5)
    assert sum(figures.values()) == pytest.approx(total + twice - inside, rel=1e-9)
    print("extracted fF: " + ", ".join(f"{net} {value / FEMTO:.2f}" for net, value in figures.items()))


# wire lengths from the layout script

def masked_gds(path):
    """GDS bytes with the dates of the library and its cells zeroed, since KLayout stamps the time of writing."""
    data = bytearray(path.read_bytes())
    index = 0
    while index + 4 <= len(data):
        length, record = struct.unpack(">HH", data[index:index + 4])
        if length < 4:
            break
        if record in (0x0102, 0x0502):
            data[index + 4:index + length] = bytes(length - 4)
        index += length
    return hashlib.sha256(data).hexdigest()


def test_lengths_leave_the_layout_alone(tmp_path):
    """The GDS that make writes with the wire lengths equals one written without them."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    gds = built("build/gds/level_shifter.gds")
    lengths = built(LENGTHS)
    plain = tmp_path / "plain.gds"
    environment = os.environ | {"KLAYOUT_PATH": str(kit_root() / "libs.tech/klayout"), "TMPDIR": str(tmp_path)}
    done = subprocess.run(["klayout", "-zz", "-r", "layout/level_shifter.py",
                           "-rd", f"sizes={ROOT / 'design/level_shifter.sizes.toml'}", "-rd", f"gds={plain}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert masked_gds(plain) == masked_gds(gds)
    assert lengths.read_text().splitlines()[0].startswith('{"generator": "layout/level_shifter.py')
    assert sorted(json.loads(lengths.read_text())["nets"]) == sorted(wiring.signals())


# estimate against the extraction

@pytest.fixture(scope="module")
def compared():
    extracted = wiring.extracted(first_cut_built(EXTRACTED))
    estimated = wiring.estimate(first_cut_built(LENGTHS), kit_root())
    return extracted, estimated, wiring.ratios(estimated, extracted)


def test_estimate_holds_extraction(compared, predictions):
    """Per net and in total over the signal nets, the estimate within the agreement of the extraction."""
    extracted, estimated, ratios = compared
    predictions("wiring estimate, total", "first cut, against its extraction", sum(estimated.values()) / FEMTO,
                sum(extracted[net] for net in estimated) / FEMTO, "fF", f"{ratios['total']:.3f}")
    assert set(estimated) == set(wiring.signals())
    print("estimate over extraction: " + ", ".join(
        f"{net} {estimated[net] / FEMTO:.2f}/{extracted[net] / FEMTO:.2f} = {ratios[net]:.2f}" for net in estimated)
        + f"; total {ratios['total']:.3f}")
    assert "total" not in outside(ratios)
    assert outside(ratios) <= MISSES, f"outside {AGREEMENT}: {sorted(outside(ratios) - MISSES)}"


@pytest.mark.parametrize("patch", ["wiring_doubled.patch", "wiring_halved.patch"])
def test_scaled_coefficients_fail(compared, tmp_path, patch):
    extracted, *_ = compared
    code = ("import json; from teal_shift.equations import wiring; "
            f"print(json.dumps(wiring.estimate({str(first_cut_built(LENGTHS))!r}, {str(kit_root())!r})))")
    estimated = run_patched(patch, tmp_path, code)
    assert "total" in outside(wiring.ratios(estimated, extracted))


def test_band_edges():
    """Just past the agreement either way is outside, just inside is not, and the total is judged alone."""
    extracted = {"Q": 4.0, "QB": 4.0}
    assert outside(wiring.ratios({"Q": 4.0 * 1.34, "QB": 4.0 * 1.34}, extracted)) == {"Q", "QB", "total"}
    assert outside(wiring.ratios({"Q": 4.0 / 1.34, "QB": 4.0 / 1.34}, extracted)) == {"Q", "QB", "total"}
    assert outside(wiring.ratios({"Q": 4.0 * 1.32, "QB": 4.0 / 1.32}, extracted)) == set()
    assert outside(wiring.ratios({"Q": 4.0 * 1.6, "QB": 4.0 * 0.9}, extracted)) == {"Q"}
    assert outside(wiring.ratios({"QB": 4.0 * 0.9, "Q": 4.0 * 1.6}, extracted)) == {"Q"}


def test_ratio_needs_an_extracted_figure():
    with pytest.raises(InputError, match="no wiring capacitance"):
        wiring.ratios({"Q": 1e-15}, {"Q": 0.0})


def test_nominal_coefficients():
    """The nominal section of the kit's rules, not the maximum corner after it, whose Metal1 fringe is 43.020."""
    layers = wiring.coefficients(kit_root())
    assert layers["Metal1"]["fringe"] == pytest.approx(39.585e-18)
    assert layers["Metal2"]["offset"] == pytest.approx(-0.033)
    assert set(layers) == {"GatPoly", "Metal1", "Metal2"}


def test_estimate_of_one_trunk():
    """A 10 um Metal1 trunk, 0.2 um wide, beside another net's trunk at 0.19 um over 4 um of one side:
    area and ends, sidewall coupling on the 4 um, fringe on the other 16 um."""
    layers = wiring.coefficients(kit_root())
    metal1 = layers["Metal1"]
    wire = {"Metal1": {"trunks": [[10.0, 0.2]]}, "beside": {"Metal1": [[4.0, 0.19]]}}
    expected = (10.0 * 0.2 * metal1["area"] + 2 * 0.2 * metal1["fringe"]
                + 4.0 * metal1["sidewall"] / (0.19 + metal1["offset"]) + 16.0 * metal1["fringe"])
    assert wiring.net_estimate(wire, layers) == pytest.approx(expected)
    far = {"Metal1": {"trunks": [[10.0, 0.2]]}, "beside": {"Metal1": [[4.0, 3.0]]}}
    assert wiring.net_estimate(far, layers) == pytest.approx(10.0 * 0.2 * metal1["area"] + 20.4 * metal1["fringe"])


def lengths_file(tmp_path, change):
    data = json.loads(built(LENGTHS).read_text())
    change(data["nets"])
    path = tmp_path / "lengths.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda nets: nets.pop("VR"), "have no wire of VR"),
    (lambda nets: nets.update(ZZ=nets["VR"]), "ZZ, which are no signal nets"),
    (lambda nets: nets["VR"]["Metal1"]["trunks"].append([-1.0, 0.21]), "VR: Metal1 trunks is not a list of pairs"),
    (lambda nets: nets["VR"]["beside"]["Metal1"].append([50.0, 0.19]), "VR: its Metal1 wires run beside"),
    (lambda nets: nets["VR"]["beside"]["Metal1"].append([0.1, 0.0]), "VR: a Metal1 gap of 0.0 um"),
    (lambda nets: nets["VR"].update(Metal3={}), "VR: Metal3 is no layer"),
    (lambda nets: nets["VR"]["beside"].update(GatPoly=[]), "VR: GatPoly is no layer"),
])
def test_garbled_lengths(tmp_path, change, message):
    with pytest.raises(InputError, match=message):
        wiring.estimate(lengths_file(tmp_path, change), kit_root())


def test_unreadable_lengths(tmp_path):
    (tmp_path / "bad.json").write_text('{"nets": [1, 2')
    with pytest.raises(InputError, match="not a JSON object"):
        wiring.estimate(tmp_path / "bad.json", kit_root())
    with pytest.raises(InputError, match="do not exist"):
        wiring.estimate(tmp_path / "none.json", kit_root())


def test_kit_rules_missing_or_garbled(tmp_path):
    with pytest.raises(InputError, match="extraction rules .* do not exist"):
        wiring.coefficients(tmp_path / "nokit")
    rules = tmp_path / "kit" / wiring.RULES
    rules.parent.mkdir(parents=True)
    text = (kit_root() / wiring.RULES).read_text()
    rules.write_text(text.replace(" defaultsidewall    allm2 metal2", " defaultsidewall    allm2 metal2 x", 1))
    with pytest.raises(InputError, match="no nominal area, perimeter and sidewall capacitance of allm2"):
        wiring.coefficients(tmp_path / "kit")
