"""Device cards: the all-region current model and the capacitances of sg13_lv_nmos and sg13_lv_pmos.

A card holds one process corner at one temperature. For each device type, channel length and finger
width it keeps the weak-inversion pair I0 and Vth, the slope factor n, DIBL with its knee, the body effect,
the specific current and two strong-inversion terms, an off-state floor, the gate current of an on device
against Vgs, and capacitance tables at bias. The current model is the charge-based EKV form, whose
weak-inversion limit is Id = I0 W/L exp((Vgs - Vth)/(n VT)) at Vds = VDDH with the body at the source.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from scipy.special import wrightomega

from .errors import InputError

BOLTZMANN_OVER_Q = 8.617333262e-5
LOG_TWO = math.log(2)
FIELDS = ("vth", "n", "n_low", "i0", "dibl", "knee", "dibl_body", "body", "surface", "depletion", "ispec", "mobility",
          "saturation", "floor_low", "floor_high")
# terms that only make sense above zero: a knee of 0 V divides by zero, and a card without body effect is wrong
POSITIVE = ("n", "n_low", "i0", "ispec", "knee", "body", "surface", "depletion")
TABLES = ("gate", "overlap")
# factor within which a card holds ngspice at its comparison points (review findings R4 and B7)
AGREEMENT = 1.33
# drain and source diffusion of one finger, from the kit's subcircuit: z1 is the contacted diffusion length
DIFFUSION_LENGTH = 0.34e-6


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def charge(x):
    """Normalised inversion charge q with 2q + ln q = x. With p = 2q this is p e^p = 2 e^x, so q is half the
    Lambert W of 2 e^x, which is the Wright omega function of x + ln 2. That form never builds 2 e^x, which
    overflows past x = 709 where a solver's first probe can put a node (review finding B12)."""
    return float(wrightomega(x + LOG_TWO)) / 2


def drain_shape(entry, vds, vds_low, vddh):
    """How DIBL's effects scale with Vds: 1 at the low Vds, 0 at VDDH, following Vds / (Vds + knee) in
    between. A knee far above VDDH gives a straight line."""
    knee = entry["knee"]
    top = vddh / (vddh + knee)
    return (top - vds / (vds + knee)) / (top - vds_low / (vds_low + knee))


def dibl_shift(entry, vds, vds_low, vddh, vsb=0.0):
    """How far the threshold at `vds` lies above its value at VDDH. Between the low Vds and VDDH it moves by
    the card's chord, dibl (VDDH - low Vds), which reverse body bias lengthens by dibl_body per volt."""
    chord = entry["dibl"] * (vddh - vds_low) + entry["dibl_body"] * vsb
    return chord * drain_shape(entry, vds, vds_low, vddh)


def dibl_slope(entry, vds, vds_low, vddh, vsb=0.0):
    """How fast the threshold falls with Vds at `vds`, in V/V: the local DIBL that acts as output conductance,
    steeper at low Vds than the chord."""
    knee = entry["knee"]
    chord = entry["dibl"] * (vddh - vds_low) + entry["dibl_body"] * vsb
    span = vddh / (vddh + knee) - vds_low / (vds_low + knee)
    return chord * knee / (vds + knee) ** 2 / span


def body_shift(entry, vsb):
    """Threshold rise with the body reverse-biased by `vsb` below the source (above it for the pMOS):
    body (sqrt(surface + Vsb) - sqrt(surface))."""
    return entry["body"] * (math.sqrt(entry["surface"] + vsb) - math.sqrt(entry["surface"]))


def depletion_drop(entry, vsb):
    """How far the slope factor falls with reverse body bias as the depletion layer widens: its depletion
    share is depletion / sqrt(surface + Vsb)."""
    return entry["depletion"] * (1 / math.sqrt(entry["surface"]) - 1 / math.sqrt(entry["surface"] + vsb))


def slope(entry, vds, vds_low, vddh, vsb=0.0):
    """The weak-inversion slope factor. It moves from n at VDDH to n_low at the low Vds like the DIBL shift,
    and falls with reverse body bias."""
    drain = entry["n"] + (entry["n_low"] - entry["n"]) * drain_shape(entry, vds, vds_low, vddh)
    return drain - depletion_drop(entry, vsb)


def below(x, scale):
    """A smooth min(x, 0) over a width of `scale`: x far below 0, 0 far above it."""
    t = x / scale
    return scale * (t - math.log1p(math.exp(t)) if t < 0 else -math.log1p(math.exp(-t)))


def channel_charges(entry, vgs, vds, temperature, vddh, vds_low, vsb=0.0):
    """The forward and reverse inversion charges (qf, qr) of `channel_current` at one bias, and VT.

    The DIBL shift is scaled by the slope over n, so that at Vth it moves log current by the shift over n VT,
    as it was measured. Body bias raises the threshold, and below it the gate drive is stretched by the
    ratio of the slopes without and with the bias, which steepens weak inversion only. Above threshold the
    inversion charge screens the depletion layer and the slope change has no part."""
    vt = thermal_voltage(temperature)
    shape = drain_shape(entry, vds, vds_low, vddh)
    n = entry["n"] + (entry["n_low"] - entry["n"]) * shape
    chord = entry["dibl"] * (vddh - vds_low) + entry["dibl_body"] * vsb
    drive = vgs - entry["vth"] - n / entry["n"] * chord * shape
    if vsb:
        drive -= body_shift(entry, vsb)
        drive += (n / (n - depletion_drop(entry, vsb)) - 1) * below(drive, vt)
    pinch = (drive - n * vt * math.log(entry["ispec"] / entry["i0"])) / n
    return charge(pinch / vt), charge((pinch - vds) / vt), vt


def channel_current(entry, vgs, vds, temperature, vddh, vds_low, vsb=0.0):
    """Drain current per square of drawn W/L, without the floor. Vgs, Vds and the source-to-body voltage
    are magnitudes for either type."""
    forward, reverse, vt = channel_charges(entry, vgs, vds, temperature, vddh, vds_low, vsb)
    inversion = forward * forward + forward - reverse * reverse - reverse
    degradation = 1 + 2 * vt * (entry["mobility"] * (forward + reverse) + entry["saturation"] * (forward - reverse))
    return entry["ispec"] * inversion / degradation


def drain_share(vds, vds_low, vddh):
    """Where Vds lies between the two sweeps, from 0 at the low Vds to 1 at VDDH, for linear interpolation."""
    return min(max((vds - vds_low) / (vddh - vds_low), 0.0), 1.0)


def between(points, values, x):
    """A value at x from a rising list of points, held at the ends. Between two positive values the
    interpolation is linear in log, since the gate and junction leakage behind the floor rise about
    exponentially with voltage, and otherwise linear."""
    if x <= points[0]:
        return values[0]
    for i in range(1, len(points)):
        if x <= points[i]:
            share = (x - points[i - 1]) / (points[i] - points[i - 1])
            low, high = values[i - 1], values[i]
            if low > 0 and high > 0:
                return low * (high / low) ** share
            return low + share * (high - low)
    return values[-1]


def floor(entry, vdg, vds, vsb, drains, biases):
    """Off-state floor per metre of width. The floor is measured at Vgs = 0 in the sweeps at the drain
    voltages `drains`, where Vdg is Vds, and we read it at Vdg because most of it is tunnelling through the
    gate-drain overlap. Reverse body bias adds junction leakage, which follows the drain-to-body voltage; its
    table runs over `drains` and on over VDDH plus each of `biases`. Below the lowest sweep the floor falls
    in proportion to Vds, so that a device carries nothing at Vds = 0 and its current stays continuous
    where a node crosses the source, which the equations' integration needs."""
    gate = between(drains, [entry["floor_low"], *entry["floor_middle"], entry["floor_high"]], vdg)
    junction = 0.0
    if vsb:
        points = (*drains, *(drains[-1] + bias for bias in biases))
        junction = between(points, entry["junction_leakage"], vds + vsb) - between(points, entry["junction_leakage"], vds)
    return max(gate + junction, 0.0) * min(max(vds, 0.0) / drains[0], 1.0)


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
    kit: str
    temperature: float
    vds_low: float
    vddh: float
    devices: dict
    path: str = ""
    vds_middle: tuple = ()
    body_bias: tuple = ()
    gate_bias: tuple = ()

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

    def current(self, kind, length, finger, vgs, vds, fingers=1, vsb=0.0):
        """Drain current in A of a device of `fingers` fingers, each `finger` um wide, at |Vgs| and |Vds| in V,
        with the body reverse-biased by `vsb` V from the source."""
        if isinstance(vsb, bool) or not isinstance(vsb, (int, float)) or not vsb >= 0 or not math.isfinite(vsb):
            raise InputError(f"source-to-body voltage {vsb!r} must be a number from 0 V up, a reverse bias")
        return self.device(kind, length, finger, fingers).current(vgs, vds, vsb)

    def device(self, kind, length, finger, fingers=1):
        """A Device of this card, whose entry is looked up once for the many currents of a stage."""
        return Device(self.entry(kind, length, finger), finger / length * fingers, finger * 1e-6 * fingers,
                      self.temperature, self.vddh, self.vds_low, (self.vds_low, *self.vds_middle, self.vddh), self.body_bias)

    def gate_current(self, kind, length, finger, vgs, fingers=1):
        """Gate current in A of an on device at |Vgs| in V with source and drain together. Between the
        card's gate biases it is interpolated in log, and below the lowest it falls in proportion to Vgs."""
        values = self.entry(kind, length, finger)["gate_current"]
        bias = min(max(vgs, 0.0), self.gate_bias[-1])
        density = between(self.gate_bias, values, bias) * min(bias / self.gate_bias[0], 1.0)
        return density * finger * length * 1e-12 * fingers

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


@dataclass(frozen=True)
class Device:
    """One drawn device on one card: its entry, its squares W/L and its width in m over all fingers."""
    entry: dict
    squares: float
    width: float
    temperature: float
    vddh: float
    vds_low: float
    drains: tuple
    biases: tuple

    def current(self, vgs, vds, vsb=0.0):
        """Drain current in A at |Vgs| and |Vds| in V, with the body `vsb` V from the source in reverse bias."""
        return (self.squares * channel_current(self.entry, vgs, vds, self.temperature, self.vddh, self.vds_low, vsb)
                + self.width * floor(self.entry, vds - vgs, vds, vsb, self.drains, self.biases))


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
        if not isinstance(data["kit"], str):
            raise ValueError("kit is not a name")
        card = Card(corner=corner_name(data["process"], data["temperature"]), process=data["process"], kit=data["kit"],
                    temperature=float(data["temperature"]), vds_low=float(data["vds_low"]), vddh=float(data["vddh"]),
                    devices=data["devices"], path=str(path), vds_middle=tuple(float(value) for value in data["vds_middle"]),
                    body_bias=tuple(float(value) for value in data["body_bias"]),
                    gate_bias=tuple(float(value) for value in data["gate_bias"]))
        drains = (card.vds_low, *card.vds_middle, card.vddh)
        if any(high <= low for low, high in zip(drains, drains[1:])) or card.vds_low <= 0:
            raise ValueError(f"the drain voltages {drains} of the sweeps do not rise from above 0 V")
        biases = (0.0, *card.body_bias)
        if len(biases) < 2 or any(high <= low for low, high in zip(biases, biases[1:])):
            raise ValueError(f"the body biases {card.body_bias} of the sweeps do not rise from above 0 V")
        gates = (0.0, *card.gate_bias)
        if len(gates) < 2 or any(high <= low for low, high in zip(gates, gates[1:])) or gates[-1] != card.vddh:
            raise ValueError(f"the gate biases {card.gate_bias} of the gate current do not rise from above 0 V to VDDH")
        for kind, device in card.devices.items():
            for pair in ("area", "perimeter"):
                values = device["junction"][pair]
                if len(values) != 2 or not all(isinstance(value, (int, float)) for value in values):
                    raise ValueError(f"{kind} junction {pair} is not a pair of numbers")
            for length, fingers in device["lengths"].items():
                for finger, entry in fingers.items():
                    check_entry(entry, f"{kind} L {length} finger {finger}", card)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise InputError(f"device card {path} is garbled: {error}") from None
    return card


def check_entry(entry, name, card):
    for field in FIELDS:
        value = entry[field]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name}: {field} is not a number")
    for field in POSITIVE:
        if entry[field] <= 0:
            raise ValueError(f"{name}: {field} must be positive")
    lists = {"floor_middle": len(card.vds_middle), "junction_leakage": len(card.vds_middle) + 2 + len(card.body_bias),
             "gate_current": len(card.gate_bias)}
    for field, count in lists.items():
        values = entry[field]
        if (len(values) != count or
                not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0
                        for value in values)):
            raise ValueError(f"{name}: {field} is not a list of {count} numbers from 0 up")
    if min(entry["n"], entry["n_low"]) - depletion_drop(entry, math.inf) <= 0:
        raise ValueError(f"{name}: depletion {entry['depletion']} and surface {entry['surface']} take n below 0 "
                         "at a large body bias")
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
