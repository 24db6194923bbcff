"""Predictions of the level shifter's figures from the device cards and the wiring of each net."""

import math

from .. import cards, sizes
from ..errors import InputError
from . import block as block_module
from . import delay, energy, minimum, static, wiring


def load_block(sizes_path, card, extracted_path, kit_folder, mismatch=False, lengths_path=None):
    """A block from its sizes file and one card, with the mismatch derate on its VDDL-driven currents if
    asked. The wiring comes from the last extraction of the same layout, or, with no extraction
    (`extracted_path` None), is estimated from the wire lengths that the layout script wrote, without the
    couplings between nets."""
    sized = sizes.load_for(sizes_path, card.kit, "cards")
    if extracted_path is None:
        nets, couplings = wiring.estimate(lengths_path, kit_folder), {}
    else:
        nets, couplings = wiring.extracted(extracted_path), wiring.couplings(extracted_path)
    return block_module.Block(sized, card, nets, block_module.rated_cell(kit_folder), kit_folder, mismatch, couplings)


def figures(block, conditions):
    """Delay in s, energy in J and static current in A of both edges and both held states, with the
    amplifier's share of each delay and the VDDL pin's share of each static current, as a flat dictionary."""
    rise, fall = delay.delays(block, conditions)
    rise_energy, fall_energy = energy.energies(block, conditions, (rise, fall))
    low, high = static.static_current(block, conditions)
    found = {"delay_rise": rise.delay, "delay_fall": fall.delay, "amplifier_rise": rise.amplifier,
             "amplifier_fall": fall.amplifier, "energy_rise": rise_energy.total, "energy_fall": fall_energy.total,
             "static_low": low.total, "static_high": high.total, "static_low_vddl": low.low, "static_high_vddl": high.low}
    # an edge that doesn't convert within the period has no time, which is the worst there is
    return {name: math.inf if value is None else value for name, value in found.items()}


def predict(sizes_path, cards_folder, corner, extracted_path, kit_folder, vddl, spec=None, mismatch=False):
    """figures() at one corner and VDDL, from files; the rated conditions come from `spec` if given."""
    card = cards.load_all(cards_folder, [corner])[corner]
    conditions = block_module.conditions(spec, vddl) if spec else block_module.Conditions(vddl=vddl)
    return figures(load_block(sizes_path, card, extracted_path, kit_folder, mismatch), conditions)


def worst(results):
    """The worst corner of each figure, {figure: (corner, value)}, from {corner: {figure: value}}, where a
    larger value is worse for every figure. A figure missing at one corner, or None there, fails."""
    if not results:
        raise InputError("no corners to choose from")
    found = {}
    for name in sorted(set().union(*(set(values) for values in results.values()))):
        for corner, values in results.items():
            if values.get(name) is None:
                raise InputError(f"{name} has no value at {corner}")
        found[name] = cards.pick(results, lambda values: values[name], max)
    return found


def corners(sizes_path, cards_folder, names, extracted_path, kit_folder, spec, vddl, bracket, started=None):
    """Every figure at every corner named, with the minimum VDDL found in `bracket` and the delay with the
    mismatch derate, as {corner: {figure: value}}, and the worst corner of each figure as worst() gives it.
    `started`, if given, is called with each corner's name as its work begins."""
    results = {}
    for name, card in cards.load_all(cards_folder, names).items():
        if started:
            started(name)
        shifter = load_block(sizes_path, card, extracted_path, kit_folder)
        conditions = block_module.conditions(spec, vddl)
        results[name] = figures(shifter, conditions)
        results[name]["minimum_vddl"] = minimum.minimum_vddl(shifter, conditions, *bracket).vddl
        derated = load_block(sizes_path, card, extracted_path, kit_folder, mismatch=True)
        rise, fall = delay.delays(derated, conditions)
        results[name]["delay_derated"] = max(math.inf if edge.delay is None else edge.delay for edge in (rise, fall))
    return results, worst(results)


UNITS = {"delay": (1e9, "ns"), "amplifier": (1e9, "ns"), "energy": (1e15, "fJ"), "static": (1e12, "pA"),
         "minimum": (1e3, "mV")}


def table(results, worst_found):
    """A markdown table of corners() with the worst corner of each figure."""
    names = list(results)
    lines = ["| Figure | " + " | ".join(names) + " | Worst |", "|---" * (len(names) + 2) + "|"]
    for figure in worst_found:
        scale, unit = UNITS[figure.split("_")[0]]
        values = " | ".join(f"{results[name][figure] * scale:.4g}" for name in names)
        lines.append(f"| {figure} ({unit}) | {values} | {worst_found[figure][0]} |")
    return "\n".join(lines) + "\n"
