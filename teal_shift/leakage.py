"""The static current of the extracted block by device and by supply, as the static bench sees it.

Every transistor terminal that sits on VDDH or VDDL gets a 0 V source of its own in a copy of the extracted
netlist, and the static bench runs on that copy. The mean current of each source over the bench's two
windows says what each device draws from each supply in each held state. The report sets these beside the
pin currents, whose remainder is the wiring's capacitance to the supply, and beside the equations' figure
for each supply.
"""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cards, crossing, equations, kit
from .equations import block as block_module
from .equations import static
from .equations.wiring import net_of
from .errors import InputError
from .topology import CELLS

SUPPLIES = ("VDDH", "VDDL")
PINS = {"VDDH": "vhigh", "VDDL": "vlow"}
STATES = ("low", "high")
TERMINALS = "dgsb"
DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_([np])mos)\b(.*)$")
WINDOW = re.compile(r"(?im)^\.meas\s+tran\s+(\w+)\s+AVG\s+i\((\w+)\)\s+FROM=(\S+)\s+TO=(\S+)\s*$")
# Both ends of the VDDL range at the slow and fast corners, where the gate current at VDDL and the
# settling after the edge show most, and VDDL 0.6 V at tt and at ss and -40 C, where the high state's
# P7 and the displacement through the well do.
POINTS = (("ss", 27, 0.35), ("ss", 27, 1.2), ("ff", 27, 0.35), ("ff", 27, 1.2), ("tt", 27, 0.6), ("tt", 27, 1.2),
          ("ss", -40, 0.6))
GENERATOR = "teal-shift leakage (make leakage)"


@dataclass(frozen=True)
class Probe:
    instance: str
    terminal: str
    supply: str

    @property
    def node(self):
        return f"probe_{self.instance.lower()}_{self.terminal}"

    @property
    def source(self):
        return f"v{self.node}"


def instrument(text, cell="level_shifter"):
    """The extracted netlist with a 0 V source between each supply terminal of a transistor and its node,
    and the probes in order, [Probe]. A transistor line that the pattern can't read fails."""
    out, probes, inside = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            found = DEVICE.match(line)
            if not found:
                raise InputError(f"extracted netlist, line {number}: {line.strip()!r} is no transistor of the kit")
            instance, *nodes = found.group(1, 2, 3, 4, 5)
            for index, node in enumerate(nodes):
                if net_of(node) in SUPPLIES:
                    probe = Probe(instance, TERMINALS[index], net_of(node))
                    out.append(f"{probe.source} {node} {probe.node} 0")
                    nodes[index] = probe.node
                    probes.append(probe)
            line = " ".join([instance, *nodes, found.group(6)]) + found.group(8)
        out.append(line)
    if not probes:
        raise InputError(f"the netlist holds no transistor of {cell} on a supply")
    return "\n".join(out) + "\n", probes


def transistors(text):
    """Every transistor of the netlist as (instance, drain, gate, source, model, kind)."""
    return [(found[1], found[2], found[3], found[4], found[6], found[7])
            for found in map(DEVICE.match, text.splitlines()) if found]


def names(text, cell="level_shifter"):
    """The schematic name of each extracted transistor, {instance: name}, matched by type, gate net and the
    pair of drain and source nets. A transistor that matches none of the device table fails."""
    table = CELLS[cell]
    found = {}
    for instance, drain, gate, source, _, kind in transistors(text):
        nets = {net_of(drain).upper(), net_of(source).upper()}
        named = [device.name for device in table if device.kind == kind and device.gate.upper() == net_of(gate).upper()
                 and {device.drain.upper(), device.source.upper()} == nets]
        if len(named) != 1:
            raise InputError(f"extracted transistor {instance} matches {len(named)} devices of {cell}")
        found[instance] = named[0]
    return found


def gate_vector(instance, model):
    """PSP's total gate current of a transistor inside the bench's instance of the block."""
    return f"@n.xdut.{instance.lower()}.n{model}[ige]"


def windows(bench_text):
    """The static bench's averaging windows, {"low": (start, stop), "high": (start, stop)}, in s, read from its
    measurements of the VDDH pin current in each state."""
    found = {}
    for name, source, start, stop in WINDOW.findall(bench_text):
        if source.lower() == PINS["VDDH"]:
            state = name.lower().rsplit("_", 1)[-1]
            found[state] = (kit.spice_number(start), kit.spice_number(stop))
    if set(found) != set(STATES):
        raise InputError("the static bench gives no averaging window of the VDDH pin current in each held state")
    return found


def deck(bench_text, netlist, process, temp, vddl, probes, gates, simulator_options):
    """The static bench on the instrumented netlist, writing both pin currents, every probe's current and
    the vectors `gates`."""
    point = crossing.Point("static", process, temp, {"vddl": f"{vddl:g}"})
    text = crossing.deck(bench_text, netlist, point, simulator_options).removesuffix(".end\n")
    # The bench's own measurements go, as the windows are read from them here. After a run from the
    # control block ngspice evaluates them a second time, and the parameter measures then fail.
    text = re.sub(r"(?im)^\.meas\b.*\n", "", text)
    vectors = " ".join([f"i({pin})" for pin in PINS.values()] + [f"v.xdut.{probe.source}#branch" for probe in probes] + gates)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", f"save {vectors}", "run",
               f"wrdata currents.txt {vectors}", ".endc"]
    return text + "\n".join(control) + "\n.end\n"


def averages(path, spans):
    """Mean of each column of a wrdata table over each window, {state: {column: value}}, by the trapezoid rule
    on the solver's own time points."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"the run wrote no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"table {path} holds no rows")
    head = lines[0]
    if any(len(line) != len(head) for line in lines[1:]):
        raise InputError(f"table {path} has a line whose length differs from its head")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise InputError(f"table {path} has a line that is not numbers") from None
    times = data[:, 0]
    result = {}
    for state, (start, stop) in spans.items():
        inside = (times >= start) & (times <= stop)
        if inside.sum() < 2 or times[inside][-1] - times[inside][0] < 0.9 * (stop - start):
            raise InputError(f"table {path} does not cover the window from {start:g} s to {stop:g} s")
        span = times[inside][-1] - times[inside][0]
        result[state] = {name: float(np.trapezoid(data[inside, index], times[inside]) / span)
                         for index, name in enumerate(head) if index}
    return result


@dataclass
class Breakdown:
    """One point's currents in A: the pins' and each device's by supply and state, each device's gate current
    by state, and the equations' figure."""
    process: str
    temp: float
    vddl: float
    pins: dict
    devices: dict
    gates: dict
    predicted: dict


def measure(netlist, bench, process, temp, vddl, folder, kit_folder, simulator_options, sizes_path, cards_folder, spec):
    """The breakdown at one corner and VDDL, run in `folder`."""
    text = Path(netlist).read_text()
    instrumented, probes = instrument(text)
    named = names(text)
    gates = {named[instance]: gate_vector(instance, model) for instance, _, _, _, model, _ in transistors(text)}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "instrumented.spice"
    copy.write_text(instrumented)
    bench_text = Path(bench).read_text()
    kit.simulate(folder, deck(bench_text, copy, process, temp, vddl, probes, list(gates.values()), simulator_options), kit_folder,
                 f"leakage {process}{temp:g} at VDDL {vddl:g} V")
    means = averages(folder / "currents.txt", windows(bench_text))
    pins = {(supply, state): -means[state][f"i({pin})"] for supply, pin in PINS.items() for state in STATES}
    devices = {}
    for probe in probes:
        key = (named[probe.instance], probe.supply)
        for state in STATES:
            devices.setdefault(key, dict.fromkeys(STATES, 0.0))[state] += means[state][f"v.xdut.{probe.source}#branch"]
    gate_currents = {name: {state: abs(means[state][vector]) for state in STATES} for name, vector in gates.items()}
    card = cards.load(Path(cards_folder) / f"{cards.corner_name(process, temp)}.json")
    shifter = equations.load_block(sizes_path, card, netlist, kit_folder)
    held = static.static_current(shifter, block_module.conditions(spec, vddl))
    predicted = {("VDDH", state): part.high for state, part in zip(STATES, held)}
    predicted |= {("VDDL", state): part.low for state, part in zip(STATES, held)}
    return Breakdown(process, temp, vddl, pins, devices, gate_currents, predicted)


def study(netlist, bench, sizes_path, cards_folder, spec_path, config, folder, kit_folder, jobs=2, points=POINTS):
    spec = kit.read_spec(spec_path)
    simulator_options = crossing.options(config)

    def one(point):
        process, temp, vddl = point
        return measure(netlist, bench, process, temp, vddl, Path(folder) / f"{process}{temp:g}-vddl{vddl:g}", kit_folder,
                       simulator_options, sizes_path, cards_folder, spec)

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, points))


def picoamperes(value):
    return f"{value * 1e12:.4g}"


def report(breakdowns, commit, least=0.01e-12):
    """The markdown report: per point, the supplies' pin currents beside the devices' sum and the prediction,
    then every device that draws at least `least` A in either state, and every gate current of at least that,
    largest first."""
    out = [f"<!-- Generated by {GENERATOR} on commit {commit}; do not edit. -->", "# Static current by device", "",
           f"Written by `make leakage` on commit {commit}. The static bench runs on a copy of the extracted block "
           "with a 0 V source on every transistor terminal at VDDH or VDDL, and each figure is that source's mean "
           "current over the bench's window of the state, in pA. IN is held low from the operating point, then high "
           "after one rising edge. A device's figure is what flows into its terminals from the supply, so a node "
           "that settles through its capacitance to the supply shows up on the device that holds it, and a "
           "negative figure returns charge. The pin current less the devices' sum is what the wiring's "
           "capacitance to the supply carries. The gate current of each device is PSP's total, wherever it flows, "
           "and names the sink of a supply current that enters through another device, such as the gates on INB "
           "that MPI feeds from VDDL.", ""]
    for found in breakdowns:
        out += [f"## {found.process}{found.temp:g}, VDDL {found.vddl:g} V", "",
                "| Supply | State | Pin | Devices | Predicted | Predicted/pin |", "|---|---|---|---|---|---|"]
        for supply in SUPPLIES:
            for state in STATES:
                pin = found.pins[(supply, state)]
                summed = sum(values[state] for (name, rail), values in found.devices.items() if rail == supply)
                predicted = found.predicted[(supply, state)]
                ratio = f"{predicted / pin:.3f}" if pin > 0 else "no ratio"
                out.append(f"| {supply} | {state} | {picoamperes(pin)} | {picoamperes(summed)} | {picoamperes(predicted)} | {ratio} |")
        out += ["", "| Device | Supply | Low (pA) | High (pA) |", "|---|---|---|---|"]
        rows = sorted(found.devices.items(), key=lambda item: -max(abs(value) for value in item[1].values()))
        for (name, supply), values in rows:
            if max(abs(value) for value in values.values()) >= least:
                out.append(f"| {name} | {supply} | {picoamperes(values['low'])} | {picoamperes(values['high'])} |")
        out += ["", "| Device | Gate current, low (pA) | Gate current, high (pA) |", "|---|---|---|"]
        for name, values in sorted(found.gates.items(), key=lambda item: -max(item[1].values())):
            if max(values.values()) >= least:
                out.append(f"| {name} | {picoamperes(values['low'])} | {picoamperes(values['high'])} |")
        out.append("")
    return "\n".join(out)
