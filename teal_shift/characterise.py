"""Device characterisation: one ngspice process per process corner, and cards fitted to its sweeps.

Each process corner's deck holds one single-finger device of each type, length and finger width, and
the two devices of the kit's inverter that drives and loads the block at the rated conditions. The deck
sweeps Vgs at four drain voltages and at two reverse body biases, at every temperature of that corner, by
changing the drain and body sources and the temperature in its control block, so the kit's models are read
once per corner. The sweeps are written as tables and fitted here into the cards that `teal_shift.cards`
evaluates.
"""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

import numpy as np
from scipy import optimize

from . import cards, kit
from .errors import InputError

TYPES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS = (0.13, 0.3, 0.5, 1.0)
FINGERS = (0.15, 0.3, 0.6, 1.2)
PROCESSES = {"tt": (27,), "ss": (27, -40), "ff": (27, 85)}
VDS_LOW = 0.05
VDDH = 1.2
# Two middle drain voltages for the DIBL knee: 0.2 V is the middle of the swing of the devices on VDDL,
# and 0.65 V is where the input devices MN1 and MN4 sit while their amplifier runs.
VDS_MIDDLE = (0.2, 0.65)
# Reverse body biases at VDDH for the body term. The enables MN2 and MN5 see up to 0.95 V, so the fit
# reaches VDDH and every bias in the block lies between its points.
BODY_BIAS = (0.6, 1.2)
# One body-biased sweep below VDDH gives the growth of DIBL with body bias. It is taken at the lower middle
# Vds because at 50 mV and ss -40 C the gate current of a pMOS, which flows the other way once Vgs exceeds
# Vds, outweighs the channel at Vgs of 0.07 to 0.16 V, and the drain current changes sign.
DIBL_BODY = (VDS_MIDDLE[0], BODY_BIAS[0])
# every sweep as (Vds, source-to-body voltage); the first two are the chord of DIBL
SWEEPS = ((VDDH, 0.0), (VDS_LOW, 0.0), *((vds, 0.0) for vds in VDS_MIDDLE), *((VDDH, vsb) for vsb in BODY_BIAS), DIBL_BODY)
# One more sweep with source and drain together is read for the gate current alone. At the low Vds of
# 50 mV the drain side of the oxide sees 50 mV less than the source side, and at a gate of 0.35 V, where
# the current grows about fourfold in 0.1 V, that halves the drain side's share.
GATE_SWEEP = (0.0, 0.0)
# The sweep starts below 0 V because a long nMOS at ff and 85 C reaches Vth near 40 mV, and its
# weak-inversion slope has to be read below that
START = -0.3
STEP = 0.01
SEED = 1
GENERATOR = "teal-shift characterise (make characterise)"

# Drain-current density that defines Vth, per square of drawn W/L, at every corner
THRESHOLD_CURRENT = 100e-9
# Search ranges of the knee and the surface potential in V. A knee of 1000 V is a straight line within
# 0.1 %, and a surface potential of 20 V makes the square root nearly straight over 0 to 1.2 V.
KNEE_RANGE = (0.05, 1000.0)
SURFACE_RANGE = (0.2, 20.0)
# The fits run to scipy's tolerances near 1e-15 and until no term moves by more than SETTLED. A fit
# stopped after a fixed count of steps carries one rounding of difference, such as that of Python 3.12's
# float sum, into the fifth digit that the card writes.
TOLERANCE = 1e-15
SETTLED = 1e-10
REFITS = 20
EVALUATIONS = 2000
# strong-inversion terms as fitted: ln(Ispec / I0), mobility, saturation
STRONG = ("ispec", "mobility", "saturation")
# Starting terms of the fits. The second start is for the test that refits every entry from elsewhere.
STARTS = ({"knee": 1.0, "surface": 1.0, "strong": (1.0, 0.5, 0.5)},
          {"knee": 30.0, "surface": 5.0, "strong": (0.0, 0.05, 0.05)})
# Noise rules. DIBL whose chord from the low Vds to VDDH is under DIBL_NOISE has no shape to read, so its
# knee is the top of the range and its growth with body bias 0. A mobility or saturation term that moves
# ln Id by less than STRONG_NOISE at every fitted point is 0.
DIBL_NOISE = 1e-3
STRONG_NOISE = 1e-5
# Gate voltages at which the capacitances are kept in the cards
CAPACITANCE_BIAS = (0.0, 0.2, 0.35, 0.4, 0.6, 0.8, 1.0, 1.2)
# Gate voltages at which the gate current of an on device is kept. VDDL puts the gates of the devices on IN
# and INB anywhere from 0.35 V to 1.2 V, and the current grows up to tenfold in 0.1 V, so the card steps by
# 0.1 V and interpolates in log between the steps.
GATE_BIAS = tuple(round(0.1 * k, 1) for k in range(1, 13))
# PSP's own figures saved with each sweep: the channel current alone, which the drain current exceeds by
# the leakage floor, the drain junction's current and the capacitances
OPVARS = ("ids", "ijd", "cgg", "cgdol", "cjd", "igs", "igd")

# the cell that drives IN on VDDL and loads OUT on VDDH at the rated conditions
RATED_CELL = "sg13g2_inv_1"
CELL_LIBRARY = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def label(kind, length, finger):
    return f"{kind}_{round(length * 1000)}_{round(finger * 1000)}"


def grid():
    """The lengths and finger widths the sizer may draw, as (kind, length, finger) in um."""
    return [(kind, length, finger) for kind in TYPES for length in LENGTHS for finger in FINGERS]


def spice_number(text, name):
    try:
        return kit.spice_number(text)
    except ValueError:
        raise InputError(f"{name} = {text!r} is not a number") from None


def rated_devices(kit_folder):
    """The nMOS and pMOS of the kit's sg13g2_inv_1 as (kind, length, finger) in um, read from the cell
    library's netlist. The card entry is per finger, so a device of more than one finger is refused."""
    path = Path(kit_folder) / CELL_LIBRARY
    if not path.is_file():
        raise InputError(f"the kit's cell netlist {path} does not exist")
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{RATED_CELL}\s.*?^\.ends\b", text)
    if not body:
        raise InputError(f"{path} has no subcircuit {RATED_CELL}")
    found = {}
    for line in body[0].splitlines()[1:-1]:
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        kinds = [kind for kind, model in TYPES.items() if model in words]
        if not kinds:
            continue
        kind = kinds[0]
        where = f"{RATED_CELL} {kind} in {path}"
        if kind in found:
            raise InputError(f"{where}: the cell holds more than one")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise InputError(f"{where}: w or l is missing")
        width = spice_number(values["w"], f"{where}: w") * 1e6
        length = spice_number(values["l"], f"{where}: l") * 1e6
        fingers = spice_number(values.get("ng", "1"), f"{where}: ng") * spice_number(values.get("m", "1"), f"{where}: m")
        if fingers != 1:
            raise InputError(f"{where} has {fingers:g} fingers where the cards hold one")
        found[kind] = (kind, round(length, 6), round(width, 6))
    for kind in TYPES:
        if kind not in found:
            raise InputError(f"{RATED_CELL} in {path} has no {TYPES[kind]}")
    return [found[kind] for kind in TYPES]


def devices(kit_folder):
    """Every device that the cards hold: the grid, then the rated cell's devices that are not on it."""
    regular = grid()
    return regular + [device for device in rated_devices(kit_folder) if device not in regular]


def vectors(kit_folder):
    names = []
    for kind, length, finger in devices(kit_folder):
        name = label(kind, length, finger)
        names.append(f"i(vm{name})")
        names += [f"@n.x{name}.n{TYPES[kind]}[{var}]" for var in OPVARS]
    return names


def deck(process, temperatures, kit_folder):
    """The characterisation deck of one process corner. pMOS devices sit with their source at 0 V and take
    the negated gate, drain and body voltages, so both types share one gate sweep."""
    lines = [f"* {GENERATOR}, process {process}", f".lib cornerMOSlv.lib mos_{process}",
             ".option reltol=1e-6 abstol=1e-15",
             "Vg g 0 0", "Egp gp 0 g 0 -1",
             f"Vdn dn 0 {VDDH}", f"Vdp dp 0 {-VDDH}", "Vbn bn 0 0", "Vbp bp 0 0"]
    for kind, length, finger in devices(kit_folder):
        name = label(kind, length, finger)
        drain, gate, body = ("dn", "g", "bn") if kind == "nmos" else ("dp", "gp", "bp")
        lines.append(f"Vm{name} {drain} d{name} 0")
        lines.append(f"x{name} d{name} {gate} 0 {body} {TYPES[kind]} w={finger}u l={length}u ng=1")
    lines += [".control", f"set rndseed={SEED}", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(vectors(kit_folder))]
    for temperature in temperatures:
        lines.append(f"option temp={temperature}")
        for vds, vsb in (*SWEEPS, GATE_SWEEP):
            lines += [f"alter vdn dc={vds}", f"alter vdp dc={-vds}", f"alter vbn dc={-vsb}", f"alter vbp dc={vsb}",
                      f"dc vg {START} {VDDH} {STEP}",
                      f"wrdata {sweep_name(temperature, vds, vsb)} " + " ".join(vectors(kit_folder))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step(vgs):
    """Index of a gate voltage in the sweep."""
    return round((vgs - START) / STEP)


def sweep_name(temperature, vds, vsb=0.0):
    body = f"_body_{vsb:g}" if vsb else ""
    return f"sweep_{temperature:g}_{vds:g}{body}.txt"


# runs

def processes_in_kit(kit_folder):
    text = (Path(kit_folder) / "libs.tech/ngspice/models/cornerMOSlv.lib").read_text()
    return set(re.findall(r"(?im)^\.lib\s+mos_(\w+)\s*$", text))


def run(process, temperatures, folder, kit_folder):
    """Run one process corner's deck in its own folder; return the folder."""
    if process not in processes_in_kit(kit_folder):
        raise InputError(f"process corner {process!r} is not in the kit's cornerMOSlv.lib")
    place = Path(folder) / process
    place.mkdir(parents=True, exist_ok=True)
    for old in place.glob("sweep_*.txt"):
        old.unlink()
    kit.simulate(place, deck(process, temperatures, kit_folder), kit_folder, f"process {process}")
    return place


def read_sweep(path, kit_folder):
    """The columns of a wrdata table by name. Every device's vectors and every gate step must be there."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"sweep {path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"sweep {path} is empty")
    head = lines[0]
    wanted = ["v-sweep", *vectors(kit_folder)]
    if head != wanted:
        raise InputError(f"sweep {path} does not have the deck's columns")
    steps = round((VDDH - START) / STEP) + 1
    if len(lines) != steps + 1:
        raise InputError(f"sweep {path} has {len(lines) - 1} rows where the deck sweeps {steps}")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise InputError(f"sweep {path} has a line that is not numbers: {error}") from None
    if any(len(row) != len(head) for row in rows):
        raise InputError(f"sweep {path} has a short line")
    columns = {name: [row[i] for row in rows] for i, name in enumerate(head)}
    expected = [round(START + i * STEP, 6) for i in range(steps)]
    if [round(value, 6) for value in columns["v-sweep"]] != expected:
        raise InputError(f"sweep {path} does not step the gate from {START} to {VDDH} V by {STEP} V")
    return columns


def device_columns(columns, kind, length, finger):
    """Drain current (positive for either type) and PSP's saved figures of one device."""
    name = label(kind, length, finger)
    sign = 1 if kind == "nmos" else -1
    current = [sign * value for value in columns[f"i(vm{name})"]]
    if min(current) <= 0:
        raise InputError(f"{kind} L {length} finger {finger}: the drain current is not positive over the whole sweep")
    figures = {var: columns[f"@n.x{name}.n{TYPES[kind]}[{var}]"] for var in OPVARS}
    # PSP gives ids as a magnitude for either type, and ijd with the sign of the type
    for var in ("ids", "ijd"):
        figures[var] = [abs(value) for value in figures[var]]
    return current, figures


# fits

def crossing(gate, density, level):
    """Gate voltage at which a rising current density first reaches `level`, interpolated in log current."""
    for i in range(1, len(gate)):
        if density[i] >= level > density[i - 1]:
            share = (math.log(level) - math.log(density[i - 1])) / (math.log(density[i]) - math.log(density[i - 1]))
            return gate[i - 1] + share * (gate[i] - gate[i - 1])
    raise InputError(f"the current never reaches {level:g} A per square in the sweep")


def weak_window(gate, density, vt, end):
    """Indices of the gate steps below `end` where the local slope factor is within 10 % of its least value,
    taken around that least value. Near Vgs = 0 a floor of drain leakage bends the curve, and near Vth
    moderate inversion does, so the window stops at either."""
    local = {}
    for i in range(1, end):
        slope = (math.log(density[i + 1]) - math.log(density[i - 1])) / (gate[i + 1] - gate[i - 1])
        if slope > 0:
            local[i] = 1 / (vt * slope)
    if not local:
        raise InputError("the sweep has no rising current below Vth")
    best = min(local, key=local.get)
    first = last = best
    while first - 1 in local and local[first - 1] <= 1.1 * local[best]:
        first -= 1
    while last + 1 in local and local[last + 1] <= 1.1 * local[best]:
        last += 1
    if last - first < 4:
        raise InputError(f"the weak-inversion window holds only {last - first + 1} gate steps")
    return first, last


def straight_line(xs, ys):
    """Slope and intercept of the least-squares line through the points."""
    slope, intercept = np.polyfit(np.asarray(xs, dtype=float), np.asarray(ys, dtype=float), 1)
    return float(slope), float(intercept)


def line(gate, density, first, last):
    """The straight line through ln density over gate steps first to last."""
    return straight_line(gate[first:last + 1], np.log(density[first:last + 1]))


def settle(residuals, jacobian, start, lower, upper, what):
    """The terms that minimise the sum of squared residuals within their bounds, from `start`.

    scipy's least squares finds the minimum, and a term that ends within SETTLED of a bound is put on it.
    Least squares judges a step by the fall of the cost, and near the minimum that fall drowns in the cost's
    own rounding while the terms are still up to 1e-8 away, so the free terms are then polished by scipy's
    root finder on the gradient J^T r, which goes to zero. The polish is repeated from its own result until
    no term moves by more than SETTLED of itself (of 1 below 1)."""
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    try:
        fitted = optimize.least_squares(residuals, np.asarray(start, dtype=float), jac=jacobian, bounds=(lower, upper),
                                        method="trf", ftol=None, xtol=TOLERANCE, gtol=TOLERANCE, max_nfev=EVALUATIONS)
    except (ValueError, ArithmeticError) as error:
        raise InputError(f"{what}: {error}") from None
    x = fitted.x
    free = np.ones(len(x), dtype=bool)
    for _ in range(REFITS):
        with np.errstate(invalid="ignore"):
            low = np.isfinite(lower) & (x - lower <= SETTLED * np.maximum(np.abs(lower), 1.0))
            high = np.isfinite(upper) & (upper - x <= SETTLED * np.maximum(np.abs(upper), 1.0))
        x = np.where(low, lower, np.where(high, upper, x))
        bound = free & (low | high)
        if bound.any():
            free &= ~bound
            continue
        if not free.any():
            return x

        def gradient(terms):
            trial = x.copy()
            trial[free] = terms
            return jacobian(trial)[:, free].T @ residuals(trial)

        try:
            polished = optimize.root(gradient, x[free], method="hybr", options={"xtol": TOLERANCE}).x
        except (ValueError, ArithmeticError) as error:
            raise InputError(f"{what}: {error}") from None
        moved = np.max(np.abs(polished - x[free]) / np.maximum(np.abs(polished), 1.0))
        x = x.copy()
        x[free] = np.clip(polished, lower[free], upper[free])
        if moved <= SETTLED and np.array_equal(x[free], polished):
            return x
    raise InputError(f"{what} did not settle to {SETTLED:g} of its terms in {REFITS} polishes")


def knee_shifts(dibl, drains, knee):
    """The card's DIBL shifts in V at the drain voltages `drains` for a knee, and their derivatives by
    ln knee as a column. The shape's derivative comes from d/dk of v / (v + k), times dk / d ln k = k."""
    drains = np.asarray(drains, dtype=float)
    entry = {"dibl": dibl, "knee": knee, "dibl_body": 0.0}
    shifts = np.array([cards.dibl_shift(entry, vds, VDS_LOW, VDDH) for vds in drains])
    share, moved = drains / (drains + knee), -drains / (drains + knee) ** 2
    top, bottom = VDDH / (VDDH + knee), VDS_LOW / (VDS_LOW + knee)
    moved_top, moved_bottom = -VDDH / (VDDH + knee) ** 2, -VDS_LOW / (VDS_LOW + knee) ** 2
    span = top - bottom
    shape = ((moved_top - moved) * span - (top - share) * (moved_top - moved_bottom)) / span ** 2
    return shifts, (dibl * (VDDH - VDS_LOW) * shape * knee)[:, None]


def dibl_noise(dibl):
    """Whether DIBL is too small to have a shape: its chord from the low Vds to VDDH is under DIBL_NOISE."""
    return dibl * (VDDH - VDS_LOW) < DIBL_NOISE


def fit_knee(dibl, rises, start=None):
    """The knee that puts the card's DIBL shift closest, in volts, to the threshold rises {Vds: V} read
    from the middle sweeps. A chord under DIBL_NOISE gives the top of the range, a straight line."""
    if dibl_noise(dibl):
        return KNEE_RANGE[1]
    drains = list(rises)
    measured = np.array(list(rises.values()))
    start = STARTS[0]["knee"] if start is None else start
    x = settle(lambda x: knee_shifts(dibl, drains, math.exp(x[0]))[0] - measured,
               lambda x: knee_shifts(dibl, drains, math.exp(x[0]))[1],
               [math.log(start)], [math.log(KNEE_RANGE[0])], [math.log(KNEE_RANGE[1])], "the DIBL knee")
    # the range's ends stand exactly, not as the exponential of their logarithm
    return next((end for end in KNEE_RANGE if x[0] == math.log(end)), math.exp(x[0]))


def body_shifts(biases, body, surface):
    """body (sqrt(surface + Vsb) - sqrt(surface)) at the reverse biases `biases`, and its derivatives by
    body and by ln surface as columns."""
    biases = np.asarray(biases, dtype=float)
    roots = np.sqrt(surface + biases) - math.sqrt(surface)
    moved = 0.5 / np.sqrt(surface + biases) - 0.5 / math.sqrt(surface)
    return body * roots, np.column_stack((roots, body * moved * surface))


def fit_body(rises, start=None):
    """(body, surface) of the square-root body term from the constant-current threshold rises {Vsb: V},
    by least squares. The start's body factor is the best one for the start's surface potential."""
    if any(rise <= 0 for rise in rises.values()):
        raise InputError(f"the threshold does not rise with reverse body bias: {rises}")
    biases = list(rises)
    measured = np.array(list(rises.values()))
    surface = STARTS[0]["surface"] if start is None else start
    roots = body_shifts(biases, 1.0, surface)[0]
    x = settle(lambda x: body_shifts(biases, x[0], math.exp(x[1]))[0] - measured,
               lambda x: body_shifts(biases, x[0], math.exp(x[1]))[1],
               [float(np.dot(roots, measured) / np.dot(roots, roots)), math.log(surface)],
               [0.0, math.log(SURFACE_RANGE[0])], [np.inf, math.log(SURFACE_RANGE[1])], "the body term")
    return float(x[0]), next((end for end in SURFACE_RANGE if x[1] == math.log(end)), math.exp(x[1]))


def fit_depletion(n, slopes, surface):
    """The depletion term from the slope factors {Vsb: n} read in weak inversion with the body reverse-biased,
    by least squares on n(0) - n(Vsb) = depletion (1 / sqrt(surface) - 1 / sqrt(surface + Vsb))."""
    biases = np.array(list(slopes))
    spans = 1 / math.sqrt(surface) - 1 / np.sqrt(surface + biases)
    depletion = float(np.dot(spans, n - np.array(list(slopes.values()))) / np.dot(spans, spans))
    if depletion <= 0:
        raise InputError(f"the slope factor does not fall with reverse body bias: {n:.4f} at 0 V, {slopes}")
    return depletion


def strong_effect(entry, term, points, temperature):
    """The largest change of ln Id over the points {Vds: gate voltages} when `term` is put at its neutral 0."""
    neutral = entry | {term: 0.0}
    return max(abs(math.log(cards.channel_current(entry, vgs, vds, temperature, VDDH, VDS_LOW))
                   - math.log(cards.channel_current(neutral, vgs, vds, temperature, VDDH, VDS_LOW)))
               for vds, gates in points.items() for vgs in gates)


def strong_terms(entry, gates, temperature):
    """ln Id at the points {Vds: gate voltages}, and its derivatives by ln(Ispec / I0), mobility and
    saturation, as rows. The charges move with Ispec as dq/dx = q / (2q + 1) with dx = -d ln(Ispec / I0)."""
    values, rows = [], []
    mobility, saturation = entry["mobility"], entry["saturation"]
    for vds, voltages in gates.items():
        for vgs in voltages:
            forward, reverse, vt = cards.channel_charges(entry, vgs, vds, temperature, VDDH, VDS_LOW)
            inversion = forward * forward + forward - reverse * reverse - reverse
            degradation = 1 + 2 * vt * (mobility * (forward + reverse) + saturation * (forward - reverse))
            moved_forward, moved_reverse = -forward / (2 * forward + 1), -reverse / (2 * reverse + 1)
            moved_degradation = 2 * vt * (mobility * (moved_forward + moved_reverse) + saturation * (moved_forward - moved_reverse))
            values.append(math.log(entry["ispec"] * inversion / degradation))
            rows.append((1 - (forward - reverse) / inversion - moved_degradation / degradation,
                         -2 * vt * (forward + reverse) / degradation, -2 * vt * (forward - reverse) / degradation))
    return np.array(values), np.array(rows)


def fit_strong(entry, points, temperature, start=None):
    """Ispec and the two strong-inversion terms, by least squares on ln Id over the points
    {Vds: [(Vgs, current density)]}. A term that fits below STRONG_NOISE of effect, or to 0, is fixed at 0
    and the others are fitted again."""
    gates = {vds: [vgs for vgs, _ in pairs] for vds, pairs in points.items()}
    measured = np.log([density for pairs in points.values() for _, density in pairs])
    start = dict(zip(STRONG, STARTS[0]["strong"] if start is None else start))
    free = list(STRONG)
    fixed = {}
    while True:
        columns = [STRONG.index(term) for term in free]

        def trial(x):
            terms = dict(zip(free, x)) | fixed
            return entry | {"ispec": entry["i0"] * math.exp(terms["ispec"]), "mobility": float(terms["mobility"]),
                            "saturation": float(terms["saturation"])}

        def residuals(x):
            return strong_terms(trial(x), gates, temperature)[0] - measured

        def jacobian(x):
            return strong_terms(trial(x), gates, temperature)[1][:, columns]

        lower = [-np.inf if term == "ispec" else 0.0 for term in free]
        x = settle(residuals, jacobian, [start[term] for term in free], lower, [np.inf] * len(free),
                   "the strong-inversion terms")
        fitted = trial(x)
        noise = [term for term in free[1:] if strong_effect(fitted, term, gates, temperature) < STRONG_NOISE]
        if not noise:
            return fitted
        for term in noise:
            free.remove(term)
            fixed[term] = 0.0


def fit_current(gate, currents, figures, squares, width, temperature, start=None):
    """The current terms of one card entry from the drain currents of every sweep, {(Vds, Vsb): [A]}, and
    PSP's channel current ids and drain junction current ijd in the same sweeps, {(Vds, Vsb): {name: [A]}}.

    Vth comes by the constant-current method at VDDH. Straight lines through ln Id in weak inversion give n
    and n_low (their slopes at VDDH and the low Vds), I0 (the line at VDDH at Vth), DIBL (the shift between
    the lines at the two Vds) and the knee (the shifts at the middle Vds). With the body reverse-biased, the
    constant-current thresholds give the body term, the slopes at VDDH the depletion term, and the shift
    between the lines at VDDH and the lower middle Vds the DIBL's growth. The specific current and the two strong-inversion
    terms are then fitted in log current from 0.1 V below Vth to VDDH at the low Vds and VDDH without body
    bias, so the middle and body-biased sweeps leave them as they were. `start` picks the fits' starting
    terms from STARTS, the first unless given.

    The floor is what the drain carries at Vgs = 0 above PSP's channel current, and the junction leakage
    is ijd there. We don't take the floor above the card's own channel, because that difference holds the
    channel's error too, which body bias would not scale down with the channel."""
    start = STARTS[0] if start is None else start
    vt = cards.thermal_voltage(temperature)
    density = {bias: [value / squares for value in current] for bias, current in currents.items()}
    density_high = density[(VDDH, 0.0)]
    density_low = density[(VDS_LOW, 0.0)]
    vth = crossing(gate, density_high, THRESHOLD_CURRENT)
    end = next(i for i, value in enumerate(gate) if value >= vth)
    first, last = weak_window(gate, density_high, vt, end)
    slope_high, intercept_high = line(gate, density_high, first, last)
    n = 1 / (vt * slope_high)
    n_low = 1 / (vt * line(gate, density_low, first, last)[0])
    i0 = math.exp(intercept_high + slope_high * vth)

    def rise(vds, vsb, threshold, window, factor):
        """The shift in ln Id at `threshold` from VDDH to `vds`, as a threshold rise in V: the shift times
        `factor` VT."""
        slope, intercept = line(gate, density[(vds, vsb)], *window)
        slope_reference, intercept_reference = line(gate, density[(VDDH, vsb)], *window)
        shift = ((intercept + slope * threshold) - (intercept_reference + slope_reference * threshold)
                 - math.log(1 - math.exp(-vds / vt)))
        return -factor * vt * shift

    dibl = rise(VDS_LOW, 0.0, vth, (first, last), n) / (VDDH - VDS_LOW)
    knee = fit_knee(dibl, {vds: rise(vds, 0.0, vth, (first, last), n) for vds in VDS_MIDDLE}, start["knee"])
    thresholds, slopes, windows = {}, {}, {}
    for vsb in BODY_BIAS:
        biased = density[(VDDH, vsb)]
        thresholds[vsb] = crossing(gate, biased, THRESHOLD_CURRENT)
        windows[vsb] = weak_window(gate, biased, vt, next(i for i, value in enumerate(gate) if value >= thresholds[vsb]))
        slopes[vsb] = 1 / (vt * line(gate, biased, *windows[vsb])[0])
    body, surface = fit_body({vsb: threshold - vth for vsb, threshold in thresholds.items()}, start["surface"])
    depletion = fit_depletion(n, slopes, surface)
    entry = {"vth": vth, "n": n, "n_low": n_low, "i0": i0, "dibl": dibl, "knee": knee, "dibl_body": 0.0,
             "body": body, "surface": surface, "depletion": depletion, "ispec": i0, "mobility": 0.0, "saturation": 0.0}
    # Below threshold the model stretches the gate drive by the slope ratio, so a shift of log current
    # under body bias stands for a threshold shift smaller by that ratio.
    if not dibl_noise(dibl):
        vds, vsb = DIBL_BODY
        shape = cards.drain_shape(entry, vds, VDS_LOW, VDDH)
        unbiased = cards.slope(entry, vds, VDS_LOW, VDDH)
        factor = n * cards.slope(entry, vds, VDS_LOW, VDDH, vsb) / unbiased
        entry["dibl_body"] = (rise(vds, vsb, thresholds[vsb], windows[vsb], factor) / shape - dibl * (VDDH - VDS_LOW)) / vsb
    points = {vds: [(gate[i], measured[i]) for i in range(0, len(gate), 5) if gate[i] >= vth - 0.1]
              for vds, measured in ((VDDH, density_high), (VDS_LOW, density_low))}
    entry = fit_strong(entry, points, temperature, start["strong"])
    zero = min(range(len(gate)), key=lambda i: abs(gate[i]))
    floors = {vds: max(currents[(vds, 0.0)][zero] - figures[(vds, 0.0)]["ids"][zero], 0.0) / width
              for vds in (VDS_LOW, *VDS_MIDDLE, VDDH)}
    entry["floor_low"] = floors[VDS_LOW]
    entry["floor_middle"] = [floors[vds] for vds in VDS_MIDDLE]
    entry["floor_high"] = floors[VDDH]
    junction = [(vds, 0.0) for vds in (VDS_LOW, *VDS_MIDDLE, VDDH)] + [(VDDH, vsb) for vsb in BODY_BIAS]
    entry["junction_leakage"] = [figures[bias]["ijd"][zero] / width for bias in junction]
    return entry


def table(capacitance_high, capacitance_low, scale):
    rows = {"vgs": list(CAPACITANCE_BIAS), "low": [], "high": []}
    for bias in CAPACITANCE_BIAS:
        i = step(bias)
        rows["low"].append(capacitance_low[i] / scale)
        rows["high"].append(capacitance_high[i] / scale)
    return rows


def fit_junction(fits):
    """Junction capacitance per area and per perimeter from (finger, capacitance) pairs of one bias. The
    drain of one finger is z1 long, so its area and perimeter both rise with the width; a line through
    capacitance against width gives the two terms."""
    slope, intercept = straight_line([finger * 1e-6 for finger, _ in fits], [value for _, value in fits])
    perimeter = intercept / (2 * cards.DIFFUSION_LENGTH)
    area = (slope - 2 * perimeter) / cards.DIFFUSION_LENGTH
    return area, perimeter


def gate_current(columns, kind, length, finger):
    """Gate current per drawn area in A/m2 of an on device with source and drain together, gate to both at
    each of GATE_BIAS, from the gate sweep. An on device in a held state carries it from the supply that
    holds its source and drain to the node that drives its gate, or from the supply that holds its gate."""
    name = label(kind, length, finger)
    source, drain = (columns[f"@n.x{name}.n{TYPES[kind]}[{var}]"] for var in ("igs", "igd"))
    return [abs(source[step(bias)] + drain[step(bias)]) / (finger * length * 1e-12) for bias in GATE_BIAS]


def fit_corner(folder, process, temperature, kit_folder, start=None):
    """The card of one process corner at one temperature, from the sweeps in its run folder."""
    sweeps = {bias: read_sweep(Path(folder) / sweep_name(temperature, *bias), kit_folder) for bias in SWEEPS}
    gate_sweep = read_sweep(Path(folder) / sweep_name(temperature, *GATE_SWEEP), kit_folder)
    gate = sweeps[(VDDH, 0.0)]["v-sweep"]
    regular = grid()
    measured = {}
    for kind in TYPES:
        lengths = {}
        junction = {VDDH: [], VDS_LOW: []}
        # Entries go in order of length and finger width, so the rated cell's lines fall between the
        # grid's and a diff of the cards shows them as added lines only.
        for _, length, finger in sorted(device for device in devices(kit_folder) if device[0] == kind):
            columns = {bias: device_columns(sweep, kind, length, finger) for bias, sweep in sweeps.items()}
            capacitance_high = columns[(VDDH, 0.0)][1]
            capacitance_low = columns[(VDS_LOW, 0.0)][1]
            currents = {bias: current for bias, (current, _) in columns.items()}
            psp = {bias: saved for bias, (_, saved) in columns.items()}
            entry = fit_current(gate, currents, psp, finger / length, finger * 1e-6, temperature, start)
            entry["gate"] = table(capacitance_high["cgg"], capacitance_low["cgg"], finger * length * 1e-12)
            entry["overlap"] = table(capacitance_high["cgdol"], capacitance_low["cgdol"], finger * 1e-6)
            entry["gate_current"] = gate_current(gate_sweep, kind, length, finger)
            lengths.setdefault(cards.key(length), {})[cards.key(finger)] = entry
            if (kind, length, finger) in regular:
                junction[VDDH].append((finger, capacitance_high["cjd"][step(0.0)]))
                junction[VDS_LOW].append((finger, capacitance_low["cjd"][step(0.0)]))
        low_area, low_perimeter = fit_junction(junction[VDS_LOW])
        high_area, high_perimeter = fit_junction(junction[VDDH])
        measured[kind] = {"model": TYPES[kind], "lengths": lengths,
                          "junction": {"area": [low_area, high_area], "perimeter": [low_perimeter, high_perimeter]}}
    return {"kit": Path(kit_folder).name, "process": process, "temperature": temperature, "vds_low": VDS_LOW, "vddh": VDDH,
            "vds_middle": list(VDS_MIDDLE), "body_bias": list(BODY_BIAS), "gate_bias": list(GATE_BIAS),
            "threshold_current": THRESHOLD_CURRENT,
            "devices": measured}


# cards

def rounded(value):
    """Five significant digits, rounded half to even from the value's first nine. ngspice writes eight
    digits, so a floor or a table entry made from its figures can be an exact decimal tie, such as
    2.24975e-08, and the last binary operation decides which way the value leans from it. Nine digits
    keep every digit of the data and drop that lean."""
    if isinstance(value, float):
        return float(f"{Decimal(f'{value:.9g}'):.5g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {name: rounded(item) for name, item in value.items()}
    return value


def text(card):
    """The card as JSON whose first line names its generator; one line per device entry, so a diff reads."""
    card = rounded(card)
    out = [f'{{"generator": "{GENERATOR}; do not edit",']
    for name in ("kit", "process", "temperature", "vds_low", "vddh", "vds_middle", "body_bias", "gate_bias", "threshold_current"):
        out.append(f' "{name}": {json.dumps(card[name])},')
    out.append(' "devices": {')
    kinds = list(card["devices"])
    for k, kind in enumerate(kinds):
        device = card["devices"][kind]
        out.append(f'  "{kind}": {{"model": "{device["model"]}", "junction": {json.dumps(device["junction"])}, "lengths": {{')
        lengths = list(device["lengths"])
        for m, length in enumerate(lengths):
            out.append(f'   "{length}": {{')
            fingers = list(device["lengths"][length])
            for f, finger in enumerate(fingers):
                comma = "," if f < len(fingers) - 1 else ""
                out.append(f'    "{finger}": {json.dumps(device["lengths"][length][finger])}{comma}')
            out.append("   }" + ("," if m < len(lengths) - 1 else ""))
        out.append("  }}" + ("," if k < len(kinds) - 1 else ""))
    out.append(" }")
    out.append("}")
    return "\n".join(out) + "\n"


def simulate(folder, kit_folder, jobs=3, processes=None):
    """Run every process corner's deck, one ngspice process each and `jobs` at once; return their folders."""
    processes = dict(PROCESSES if processes is None else processes)
    available = processes_in_kit(kit_folder)
    for process in processes:
        if process not in available:
            raise InputError(f"process corner {process!r} is not in the kit's cornerMOSlv.lib")
    rated_devices(kit_folder)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return dict(zip(processes, pool.map(lambda process: run(process, processes[process], folder, kit_folder), processes)))


def quality(card, folder, kit_folder):
    """The largest factor between a card and its own sweeps over Vgs of 0 to VDDH in every sweep, with the point."""
    pairs, points = [], []
    for vds, vsb in SWEEPS:
        columns = read_sweep(Path(folder) / sweep_name(card.temperature, vds, vsb), kit_folder)
        for kind, length, finger in devices(kit_folder):
            current, _ = device_columns(columns, kind, length, finger)
            for i in range(step(0.0), len(current)):
                pairs.append((card.current(kind, length, finger, columns["v-sweep"][i], vds, vsb=vsb), current[i]))
                points.append(f"{kind} {finger:g}/{length:g} um at Vgs {columns['v-sweep'][i]:.2f} V, Vds {vds:g} V, "
                              f"Vsb {vsb:g} V")
    factor, index = cards.worst_ratio(pairs)
    return factor, points[index]


def characterise(out, folder, kit_folder, jobs=3, processes=None):
    """Run every process corner and write one card per corner and temperature. Returns (path, worst factor
    against the sweeps, where) for each card."""
    processes = dict(PROCESSES if processes is None else processes)
    places = simulate(folder, kit_folder, jobs, processes)
    Path(out).mkdir(parents=True, exist_ok=True)
    written = []
    for process, temperatures in processes.items():
        for temperature in temperatures:
            card = fit_corner(places[process], process, temperature, kit_folder)
            path = Path(out) / f"{cards.corner_name(process, temperature)}.json"
            path.write_text(text(card))
            written.append((path, *quality(cards.load(path), places[process], kit_folder)))
    return written


# report

REPORT_LENGTHS = (0.13, 1.0)
REPORT_FINGER = 1.2
REPORT_DRAIN = 0.4
REPORT_BODY = 0.95


def significant(value):
    return f"{value:.3g}" if value < 100 else f"{value:.0f}"


def report(folder):
    """Tables of the cards in a folder, per device type: one row per corner, temperature and length, for the
    1.2 um finger."""
    corners = [cards.corner_name(process, temperature) for process, temperatures in PROCESSES.items() for temperature in temperatures]
    loaded = cards.load_all(folder, corners)
    out = []
    for kind in TYPES:
        out += [f"| {kind} | L (um) | Vth (mV) | n | I0 (nA) | DIBL (mV/V) | Ispec (nA) | Off (pA/um) | Cgate (fF/um2) | Overlap (fF/um) |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            card = loaded[corner]
            for length in REPORT_LENGTHS:
                entry = card.entry(kind, length, REPORT_FINGER)
                off = card.current(kind, length, REPORT_FINGER, 0.0, VDDH) / (REPORT_FINGER * 1e-6)
                gate = card.gate_capacitance(kind, length, REPORT_FINGER, VDDH, VDS_LOW) / (REPORT_FINGER * length * 1e-12)
                overlap = card.overlap_capacitance(kind, length, REPORT_FINGER, 0.0, VDDH) / (REPORT_FINGER * 1e-6)
                out.append(f"| {corner} | {length:g} | {entry['vth'] * 1e3:.0f} | {entry['n']:.3f} | {entry['i0'] * 1e9:.0f} | "
                           f"{entry['dibl'] * 1e3:.0f} | {entry['ispec'] * 1e9:.0f} | {significant(off * 1e6)} | {gate * 1e3:.2f} | {overlap * 1e9:.2f} |")
        out.append("")
    return "\n".join(out)


def report_bias(folder):
    """Tables of the DIBL knee and the body terms in the same rows as `report`, with the threshold shifts they
    give at a middle Vds of the block and at the enables' largest body bias, and the slope factor there."""
    corners = [cards.corner_name(process, temperature) for process, temperatures in PROCESSES.items() for temperature in temperatures]
    loaded = cards.load_all(folder, corners)
    out = []
    for kind in TYPES:
        out += [f"| {kind} | L (um) | Knee (V) | Shift at {REPORT_DRAIN:g} V (mV) | Straight line (mV) | Chord growth (mV/V) | "
                f"Body (V½) | Surface (V) | Shift at {REPORT_BODY:g} V (mV) | n at {REPORT_BODY:g} V |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            card = loaded[corner]
            for length in REPORT_LENGTHS:
                entry = card.entry(kind, length, REPORT_FINGER)
                drain = cards.dibl_shift(entry, REPORT_DRAIN, VDS_LOW, VDDH)
                line = entry["dibl"] * (VDDH - REPORT_DRAIN)
                body = cards.body_shift(entry, REPORT_BODY)
                slope = cards.slope(entry, VDDH, VDS_LOW, VDDH, REPORT_BODY)
                out.append(f"| {corner} | {length:g} | {entry['knee']:#.3g} | {drain * 1e3:.1f} | {line * 1e3:.1f} | "
                           f"{entry['dibl_body'] * 1e3:.1f} | {entry['body']:.3f} | {entry['surface']:.2f} | {body * 1e3:.0f} | {slope:.3f} |")
        out.append("")
    return "\n".join(out)
