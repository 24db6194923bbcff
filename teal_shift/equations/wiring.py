"""Wiring capacitance of each net, read from an extraction of the layout or estimated from its wire lengths.

A node's capacitance in the equations is the device capacitance from the cards plus the wiring figure of
its net from here. A capacitor between two signal nets counts on both, since each net charges it while
the other holds still, and one between a signal net and a supply counts on the signal net alone. The
estimate applies the kit's own area, fringe and sidewall coefficients to the lengths that the layout
script writes beside the GDS, so a figure exists before anything has been extracted.
"""

import json
import math
from pathlib import Path

from .. import kit
from ..errors import InputError
from ..topology import CELLS, PINS

CELL = "level_shifter"
SUPPLIES = ("VDDL", "VDDH", "VSS")

# area, fringe and sidewall coefficients from the kit's extraction rules for Magic, whose first
# capacitance section is the nominal one
RULES = "libs.tech/magic/ihp-sg13g2-extract.tech"
RULE_TYPES = {"GatPoly": "allpoly", "Metal1": "allm1", "Metal2": "allm2"}
ATTOFARAD = 1e-18

# routing wires, whose long sides may run beside another net's wire
ROUTES = {"Metal1": "trunks", "Metal2": "columns"}
# a strip's Metal1 lies on its own device's diffusion, whose junction the device model already holds
OVER_DIFFUSION = {("Metal1", "strips")}
# counts that the layout script records and the estimate leaves out, since cuts lie inside drawn metal
COUNTS = {"contacts", "vias"}



def nets(cell=CELL):
    """Pins first, then the inner nets of the device table."""
    if cell not in CELLS:
        raise InputError(f"cell {cell!r} is not one of {', '.join(CELLS)}")
    inner = {net for device in CELLS[cell] for net in (device.drain, device.gate, device.source, device.body)}
    return list(PINS[cell]) + sorted(inner - set(PINS[cell]))


def signals(cell=CELL):
    return [net for net in nets(cell) if net not in SUPPLIES]


def net_of(node):
    """The net of an extracted node. Magic names a node after its net, then two underscores and the place,
    as in vr__label6xt0."""
    return node.split("__", 1)[0]


def capacitors(path, cell=CELL):
    """The C elements of the cell's subcircuit as (net, net, farads), each node named by its net."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"extracted netlist {path} does not exist; run make build/extracted/{cell}.spice")
    known = {net.upper(): net for net in nets(cell)}
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    inside, found, result = False, False, []
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) != 4:
            raise InputError(f"extracted netlist {path}, line {number}: a capacitor needs two nodes and a value: "
                             f"{line.strip()}")
        try:
            farads = kit.spice_number(words[3])
        except ValueError:
            raise InputError(f"extracted netlist {path}, line {number}: {words[3]!r} is not a capacitance") from None
        ends = []
        for node in words[1:3]:
            net = known.get(net_of(node).upper())
            if net is None:
                raise InputError(f"extracted netlist {path}, line {number}: node {node} belongs to no net of {cell}")
            ends.append(net)
        result.append((ends[0], ends[1], farads))
    if not found:
        raise InputError(f"extracted netlist {path} holds no subcircuit {cell}")
    if not result:
        raise InputError(f"extracted netlist {path} holds no capacitor in {cell}; extract with parasitics")
    return result


def share(elements, cell=CELL):
    """Wiring capacitance per net from (net, net, farads) under the convention above. A capacitor between
    two supplies counts on both, and one inside a single net loads nothing and counts nowhere."""
    result = dict.fromkeys(nets(cell), 0.0)
    for first, second, farads in elements:
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net not in SUPPLIES or other in SUPPLIES:
                result[net] += farads
    return result


def extracted(path, cell=CELL):
    """Wiring capacitance in F of every net of the cell, from the extracted netlist at `path`."""
    return share(capacitors(path, cell), cell)


def coefficients(kit_folder):
    """Area (F/um2), fringe (F/um) and sidewall (F, um) coefficients of each layer from the nominal
    section of the kit's extraction rules for Magic, whose units are aF/um2, aF/um and um."""
    path = Path(kit_folder) / RULES
    if not path.is_file():
        raise InputError(f"the kit's extraction rules {path} do not exist")
    section, nominal = None, []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            if section == "()":
                break
            section = "".join(words[1:])
        elif section == "()":
            nominal.append(words)
    result = {}
    for layer, types in RULE_TYPES.items():
        rules = {words[0]: words[3:] for words in nominal
                 if len(words) >= 4 and words[1] == types and words[0].startswith("default") and len(words) <= 5}
        try:
            sidewall, offset = (float(number) for number in rules["defaultsidewall"])
            result[layer] = {"area": float(rules["defaultareacap"][0]) * ATTOFARAD,
                             "fringe": float(rules["defaultperimeter"][0]) * ATTOFARAD,
                             "sidewall": sidewall * ATTOFARAD, "offset": offset}
        except (KeyError, IndexError, ValueError):
            raise InputError(f"the kit's extraction rules {path} give no nominal area, perimeter and "
                             f"sidewall capacitance of {types}") from None
    return result


def pieces(entry, where):
    if not isinstance(entry, list) or not all(isinstance(piece, list) and len(piece) == 2 and
                                               all(isinstance(size, (int, float)) and size >= 0 for size in piece)
                                               for piece in entry):
        raise ValueError(f"{where} is not a list of pairs of sizes in um")
    return entry


def estimate(lengths_path, kit_folder, cell=CELL):
    """Wiring capacitance in F of every signal net of the cell, from the wire lengths that the layout
    script writes (make build/gds/level_shifter.gds) and the kit's coefficients."""
    path = Path(lengths_path)
    if not path.is_file():
        raise InputError(f"wire lengths {path} do not exist; run make build/gds/{cell}.gds")
    try:
        drawn = json.loads(path.read_text())["nets"]
        if not isinstance(drawn, dict):
            raise TypeError
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError):
        raise InputError(f"wire lengths {path} are not a JSON object with a table of nets") from None
    wanted = signals(cell)
    if unknown := sorted(set(drawn) - set(wanted)):
        raise InputError(f"wire lengths {path} name {', '.join(unknown)}, which are no signal nets of {cell}")
    if missing := [net for net in wanted if net not in drawn]:
        raise InputError(f"wire lengths {path} have no wire of {', '.join(missing)}")
    layers = coefficients(kit_folder)
    result = {}
    for net in wanted:
        try:
            result[net] = net_estimate(drawn[net], layers)
        except (ValueError, TypeError, AttributeError) as error:
            raise InputError(f"wire lengths {path}, net {net}: {error}") from None
    return result


def net_estimate(wire, layers):
    beside = wire.get("beside", {})
    if unknown := sorted(set(wire) - set(layers) - COUNTS - {"beside"} | set(beside) - set(ROUTES)):
        raise ValueError(f"{', '.join(unknown)} is no layer of the estimate")
    total = 0.0
    for layer, rule in layers.items():
        kinds = wire.get(layer, {})
        sides = 0.0
        for kind, entry in kinds.items():
            for length, width in pieces(entry, f"{layer} {kind}"):
                area = 0.0 if (layer, kind) in OVER_DIFFUSION else length * width * rule["area"]
                if kind == ROUTES.get(layer):
                    total += area + 2 * width * rule["fringe"]
                    sides += 2 * length
                else:
                    total += area + 2 * (length + width) * rule["fringe"]
        # An edge beside another net's wire couples to it by the kit's sidewall rule, C / (gap + offset)
        # per um. Far from its neighbour that figure falls below the fringe to the substrate, and we
        # take the larger of the two.
        for length, gap in pieces(beside.get(layer, []), f"{layer} beside"):
            if gap + rule["offset"] <= 0:
                raise ValueError(f"a {layer} gap of {gap} um is no gap between two wires")
            total += length * max(rule["sidewall"] / (gap + rule["offset"]), rule["fringe"])
            sides -= length
        if sides < -1e-6:
            raise ValueError(f"its {layer} wires run beside others for longer than their sides")
        total += max(sides, 0.0) * rule["fringe"]
    return total


def ratios(estimation, extraction):
    """Estimate over extraction for each net that the estimate covers, and for their sum as "total"."""
    result = {}
    for net, figure in estimation.items():
        if not extraction.get(net, 0) > 0:
            raise InputError(f"the extraction gives {net} no wiring capacitance to compare with")
        result[net] = figure / extraction[net]
    result["total"] = math.fsum(estimation.values()) / math.fsum(extraction[net] for net in estimation)
    return result


def couplings(path, cell=CELL):
    """Capacitance in F between each pair of nets of which one at least is a signal net,
    {frozenset((net, net)): farads}, from the extracted netlist at `path`."""
    found = {}
    for first, second, farads in capacitors(path, cell):
        if first != second and (first not in SUPPLIES or second not in SUPPLIES):
            pair = frozenset((first, second))
            found[pair] = found.get(pair, 0.0) + farads
    return found
