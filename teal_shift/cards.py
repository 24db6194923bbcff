"""Device cards: the all-region current model and the capacitances of sg13_lv_nmos and sg13_lv_pmos.

A card holds one process corner at one temperature. For each device type, channel length and finger
width it keeps the weak-inversion pair I0 and Vth, the slope factor n, DIBL, the specific current and two
strong-inversion terms, an off-state floor, and capacitance tables at bias. The current model is the
charge-based EKV form, whose weak-inversion limit is Id = I0 W/L exp((Vgs - Vth)/(n VT)) at Vds = VDDH.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

BOLTZMANN_OVER_Q = 8.617333262e-5
FIELDS = ("vth", "n", "i0", "dibl", "ispec", "mobility", "saturation", "floor_low", "floor_high")
TABLES = ("gate", "overlap")
# factor within which a card holds ngspice at its comparison points (review findings R4 and B7)
AGREEMENT = 1.33
# drain and source diffusion of one finger, from the kit's subcircuit: z1 is the contacted diffusion length
DIFFUSION_LENGTH = 0.34e-6


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def charge(x):
    """Normalised inversion charge q with 2q + ln q = x, solved by Newton's method on u = ln q. The
    function 2e^u + u is convex and rising, so the iteration converges from either start."""
    u = x if x < 1 else math.log(x / 2)
    for _ in range(100):
        step = (2 * math.exp(u) + u - x) / (2 * math.exp(u) + 1)
        u -= step
        if abs(step) <= 1e-13:
            return math.exp(u)
    raise ArithmeticError(f"inversion charge did not converge at x = {x}")


def channel_current(entry, vgs, vds, temperature, vddh):
    """Drain current per square of drawn W/L, without the floor. Vgs and Vds are magnitudes for either type."""
    vt = thermal_voltage(temperature)
    n = entry["n"]
    threshold = entry["vth"] + n * vt * math.log(entry["ispec"] / entry["i0"]) - entry["dibl"] * (vds - vddh)
    pinch = (vgs - threshold) / n
    forward = charge(pinch / vt)
    reverse = charge((pinch - vds) / vt)
    inversion = forward * forward + forward - reverse * reverse - reverse
    degradation = 1 + 2 * vt * (entry["mobility"] * (forward + reverse) + entry["saturation"] * (forward - reverse))
    return entry["ispec"] * inversion / degradation


def drain_share(vds, vds_low, vddh):
    """Where Vds lies between the two sweeps, from 0 at the low Vds to 1 at VDDH, for linear interpolation."""
    return min(max((vds - vds_low) / (vddh - vds_low), 0.0), 1.0)


def floor(entry, vds, vds_low, vddh):
    """Off-state floor per metre of width, interpolated in Vds between the two sweeps. Below the low sweep
    it falls in proportion to Vds, so that a device carries no current at Vds = 0 and the current stays
    continuous where a node crosses its source."""
    share = drain_share(vds, vds_low, vddh)
    return (entry["floor_low"] + share * (entry["floor_high"] - entry["floor_low"])) * min(max(vds, 0.0) / vds_low, 1.0)


def interpolate(table, vgs, vds, vds_low, vddh):
    """A capacitance table {"vgs": [...], "low": [...], "high": [...]} at one bias, linear in Vgs and Vds."""
    points = table["vgs"]
    vgs = min(max(vgs, points[0]), points[-1])
    index = max(i for i in range(len(points) - 1) if points[i] <= vgs) if vgs < points[-1] else len(points) - 2
    share = (vgs - points[index]) / (points[index + 1] - points[index])
    low, high = (table[side][index] + share * (table[side][index + 1] - table[side][index]) for side in ("low", "high"))
    return low + drain_share(vds, vds_low, vddh) * (high - low)


@dataclass(frozen=True)
class Card:
    corner: str
    process: str
    temperature: float
    vds_low: float
    vddh: float
    devices: dict
    path: str = ""

    def entry(self, kind, length, finger):
        if kind not in self.devices:
            raise InputError(f"card {self.corner} has no device type {kind!r}")
        lengths = self.devices[kind]["lengths"]
        key_length = key(length)
        if key_length not in lengths:
            raise InputError(f"card {self.corner}: {kind} is not characterised at L = {length} um; lengths are {', '.join(lengths)}")
        fingers = lengths[key_length]
        key_finger = key(finger)
        if key_finger not in fingers:
            raise InputError(f"card {self.corner}: {kind} L = {length} um is not characterised at a finger width of "
                             f"{finger} um; finger widths are {', '.join(fingers)}")
        return fingers[key_finger]

    def current(self, kind, length, finger, vgs, vds, fingers=1):
        """Drain current in A of a device of `fingers` fingers, each `finger` um wide, at |Vgs| and |Vds| in V."""
        entry = self.entry(kind, length, finger)
        squares = finger / length * fingers
        width = finger * 1e-6 * fingers
        return (squares * channel_current(entry, vgs, vds, self.temperature, self.vddh)
                + width * floor(entry, vds, self.vds_low, self.vddh))

    def gate_capacitance(self, kind, length, finger, vgs, vds, fingers=1):
        """Intrinsic gate capacitance in F at bias, without overlap."""
        entry = self.entry(kind, length, finger)
        return interpolate(entry["gate"], vgs, vds, self.vds_low, self.vddh) * finger * length * 1e-12 * fingers

    def overlap_capacitance(self, kind, length, finger, vgs, vds, fingers=1):
        """Gate-drain overlap capacitance in F at bias, the same on the source side at Vds = 0."""
        entry = self.entry(kind, length, finger)
        return interpolate(entry["overlap"], vgs, vds, self.vds_low, self.vddh) * finger * 1e-6 * fingers

    def junction_capacitance(self, kind, area, perimeter, vds):
        """Drain or source junction capacitance in F for a diffusion of `area` m2 and `perimeter` m."""
        if kind not in self.devices:
            raise InputError(f"card {self.corner} has no device type {kind!r}")
        junction = self.devices[kind]["junction"]
        weight = drain_share(vds, self.vds_low, self.vddh)
        per_area = junction["area"][0] + weight * (junction["area"][1] - junction["area"][0])
        per_perimeter = junction["perimeter"][0] + weight * (junction["perimeter"][1] - junction["perimeter"][0])
        return per_area * area + per_perimeter * perimeter


def key(value):
    return f"{value:g}"


def single_finger_diffusion(finger):
    """Area in m2 and perimeter in m of the drain of one finger of `finger` um, as the kit's subcircuit draws it."""
    width = finger * 1e-6
    return width * DIFFUSION_LENGTH, 2 * (width + DIFFUSION_LENGTH)


def corner_name(process, temperature):
    return f"{process}{temperature:g}"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"device card {path} does not exist; run make characterise")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"device card {path} can't be read: {error}") from None
    try:
        card = Card(corner=corner_name(data["process"], data["temperature"]), process=data["process"],
                    temperature=float(data["temperature"]), vds_low=float(data["vds_low"]), vddh=float(data["vddh"]),
                    devices=data["devices"], path=str(path))
        for kind, device in card.devices.items():
            for pair in ("area", "perimeter"):
                values = device["junction"][pair]
                if len(values) != 2 or not all(isinstance(value, (int, float)) for value in values):
                    raise ValueError(f"{kind} junction {pair} is not a pair of numbers")
            for length, fingers in device["lengths"].items():
                for finger, entry in fingers.items():
                    check_entry(entry, f"{kind} L {length} finger {finger}")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise InputError(f"device card {path} is garbled: {error}") from None
    return card


def check_entry(entry, name):
    for field in FIELDS:
        value = entry[field]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name}: {field} is not a number")
    if entry["n"] <= 0 or entry["i0"] <= 0 or entry["ispec"] <= 0:
        raise ValueError(f"{name}: n, i0 and ispec must be positive")
    for table in TABLES:
        rows = entry[table]
        if not (len(rows["vgs"]) == len(rows["low"]) == len(rows["high"]) >= 2):
            raise ValueError(f"{name}: the {table} table's rows differ in length")


def load_all(folder, corners):
    """Cards by corner name, such as {"ss27": Card, "ff85": Card}, for the corners named."""
    return {corner: load(Path(folder) / f"{corner}.json") for corner in corners}


# worst-case selection

def pick(corners, quantity, choose):
    """(corner, value) of the value that `choose` (min or max) takes from `quantity(card)` over a {name: card}
    mapping."""
    if not corners:
        raise InputError("no corners to choose from")
    values = {name: quantity(card) for name, card in corners.items()}
    name = choose(values, key=values.get)
    return name, values[name]


def slowest(corners, current):
    """The corner where a drive current is least, and that current."""
    return pick(corners, current, min)


def leakiest(corners, current):
    """The corner where a leakage current is greatest, and that current."""
    return pick(corners, current, max)


def worst_ratio(pairs):
    """The largest factor between a card figure and its simulated figure, over (card, simulated) pairs, as
    (factor, index). A factor is at least 1 whichever side is larger; a figure that isn't positive fails."""
    worst = None
    for index, (card, simulated) in enumerate(pairs):
        if not (card > 0 and simulated > 0) or not (math.isfinite(card) and math.isfinite(simulated)):
            raise InputError(f"pair {index}: card {card} and simulation {simulated} must both be positive")
        factor = max(card / simulated, simulated / card)
        if worst is None or factor > worst[0]:
            worst = (factor, index)
    if worst is None:
        raise InputError("no figures to compare")
    return worst
