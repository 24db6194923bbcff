"""The held state while VDDL is absent against a DC run of ngspice, and the worst of the two states."""

import math

import pytest

from teal_shift import cards, sizes
from teal_shift.equations import block as block_module
from teal_shift.equations import hold, mismatch
from teal_shift.errors import InputError

from conftest import ROOT, kit_root, ngspice, run_patched
from reference import deck

SIZES = ROOT / "design/level_shifter.sizes.toml"
NETLIST = ROOT / "netlist/level_shifter.spice"
CARDS = ROOT / "data/devices"
# The cold corner, where the gate current of the cut-off device is the larger inflow, and the hot one, where
# the mirrored leakage is. Each current is held to the band of the other predictions.
POINTS = [("ss", -40, "ss-40"), ("ff", 85, "ff85")]
BAND = 1.33
# MN8 (MN7) leaks from its drain at VDDH into its gate, which the cards don't give. It must stay a small
# part of the inflow.
UNMODELLED = 0.15
TERMS = ("mirrored", "gate", "reset", "leaker")


def design_block(card_name, sized=None):
    sized = sized or sizes.load(SIZES)
    kit = kit_root()
    return block_module.Block(sized, cards.load(CARDS / f"{card_name}.json"), {}, block_module.rated_cell(kit), kit)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    found = {}
    for corner, temperature, card_name in POINTS:
        for high in (False, True):
            case = f"equations_hold_{'high' if high else 'low'}.spice"
            folder = tmp_path_factory.mktemp(f"hold_{card_name}_{high}")
            found[card_name, high] = ngspice(deck(case, NETLIST, corner, temperature, level=hold.LEVEL), folder)
    return found


@pytest.mark.parametrize("card_name", [point[2] for point in POINTS])
@pytest.mark.parametrize("high", [False, True])
def test_currents_against_a_dc_run(simulated, card_name, high):
    reference = simulated[card_name, high]
    assert reference["qb" if not high else "q"] > 1.1 and reference["q" if not high else "qb"] < 0.1
    found = hold.held(design_block(card_name), high)
    for term in TERMS:
        ratio = getattr(found, term) / reference[term]
        assert 1 / BAND < ratio < BAND, f"{term} at {card_name}: {getattr(found, term):.4g} A against {reference[term]:.4g} A"
    inflow = reference["mirrored"] + reference["gate"] + reference["pull_down_gate"]
    assert 1 / BAND < found.inflow / inflow < BAND
    assert reference["pull_down_gate"] < UNMODELLED * inflow


def patched_inflow(patch, folder, card_name, high):
    code = (f"import json; from teal_shift import cards, sizes; from teal_shift.equations import block, hold\n"
            f"kit = {str(kit_root())!r}\n"
            f"shifter = block.Block(sizes.load({str(SIZES)!r}), cards.load({str(CARDS / f'{card_name}.json')!r}), {{}}, "
            "block.rated_cell(kit), kit)\n"
            f"print(json.dumps(hold.held(shifter, {high}).mirrored))")
    return run_patched(patch, folder, code)


# At 85 C the mirrored leakage is the largest current into the held output.
@pytest.mark.parametrize("patch", ["hold_mirror_doubled.patch", "hold_mirror_halved.patch"])
def test_planted_mirror_leaves_the_band(simulated, tmp_path, patch):
    reference = simulated["ff85", False]
    assert reference["mirrored"] > max(reference["gate"], reference["pull_down_gate"])
    mirrored = patched_inflow(patch, tmp_path, "ff85", False)
    assert not 1 / BAND < mirrored / reference["mirrored"] < BAND


def test_derate_by_hand():
    """The derated ratio from the spread of the mirror, the input device, the reset and the leaker, each taken
    from the kit's threshold spread and the card's slope factor at -40 C."""
    shifter = design_block("ss-40")
    found = hold.held(shifter, False)
    card, kit = shifter.card, kit_root()
    vt = cards.thermal_voltage(card.temperature)

    def spread(device):
        size = shifter.sized.devices[device]
        kind = "pmos" if device.startswith("MP") else "nmos"
        return mismatch.sigma_vth(kind, size.w, size.l, size.ng, kit) / (card.entry(kind, size.l, size.w / size.ng)["n"] * vt)

    copied = math.sqrt(spread("MP1") ** 2 + spread("MP2") ** 2 + spread("MN1") ** 2) * found.mirrored / found.inflow
    drained = math.sqrt((found.reset * spread("MN3")) ** 2 + (found.leaker * spread("MN11")) ** 2) / found.outflow
    by_hand = found.outflow / found.inflow * math.exp(-2.5 * math.sqrt(copied ** 2 + drained ** 2))
    assert found.derated == pytest.approx(by_hand, rel=1e-9)
    # the derate takes the ratio down by more than a third here, so a derate turned the wrong way can't pass
    assert found.derated < 0.75 * found.ratio


def test_without_leakers_the_reset_holds_alone():
    sized = sizes.load(SIZES)
    bare = sizes.Sizes(sized.cell, sized.kit, {name: size for name, size in sized.devices.items()
                                               if name not in ("MN11", "MN12")})
    with_leaker, without = hold.held(design_block("ss-40"), False), hold.held(design_block("ss-40", bare), False)
    assert without.leaker == 0.0
    assert without.reset == pytest.approx(with_leaker.reset, rel=1e-12)
    assert without.ratio < with_leaker.ratio


# The sizer's worst_hold picks the worse state, tested in both orders in tests/test_sizer.py.


def test_a_leaker_off_the_cards_fails():
    sized = sizes.load(SIZES)
    odd = sizes.Sizes(sized.cell, sized.kit, sized.devices | {"MN11": sizes.Size(0.45, 1.0, 1)})
    with pytest.raises(InputError):
        hold.held(design_block("ss-40", odd), False)
