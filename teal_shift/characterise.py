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
from pathlib import Path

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
SEARCH_POINTS = 201
SEARCH_STEPS = 60
# Gate voltages at which the capacitances are kept in the cards
CAPACITANCE_BIAS = (0.0, 0.2, 0.35, 0.4, 0.6, 0.8, 1.0, 1.2)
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
        for vds, vsb in SWEEPS:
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

def nelder_mead(cost, start, step, iterations):
    """Minimise cost over a short parameter list by the simplex method, for a fixed count of iterations."""
    points = [list(start)] + [[value + (step if i == j else 0) for j, value in enumerate(start)] for i in range(len(start))]
    values = [cost(point) for point in points]
    size = len(start)
    for _ in range(iterations):
        order = sorted(range(size + 1), key=values.__getitem__)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = [sum(point[j] for point in points[:-1]) / size for j in range(size)]
        worst = points[-1]
        reflected = [2 * centre[j] - worst[j] for j in range(size)]
        value = cost(reflected)
        if value < values[0]:
            expanded = [3 * centre[j] - 2 * worst[j] for j in range(size)]
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [(centre[j] + worst[j]) / 2 for j in range(size)]
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for i in range(1, size + 1):
                    points[i] = [(points[0][j] + points[i][j]) / 2 for j in range(size)]
                    values[i] = cost(points[i])
    best = min(range(size + 1), key=values.__getitem__)
    return points[best], values[best]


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
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def line(gate, density, first, last):
    """The straight line through ln density over gate steps first to last."""
    return straight_line(gate[first:last + 1], [math.log(value) for value in density[first:last + 1]])


def log_search(cost, low, high):
    """The value in [low, high] where a cost of one positive variable is least: the best of a grid even in
    log scale, then golden-section search between its neighbours, each for a fixed count of steps."""
    points = [low * (high / low) ** (i / (SEARCH_POINTS - 1)) for i in range(SEARCH_POINTS)]
    best = min(range(SEARCH_POINTS), key=lambda i: cost(points[i]))
    left, right = math.log(points[max(best - 1, 0)]), math.log(points[min(best + 1, SEARCH_POINTS - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(SEARCH_STEPS):
        inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
        if cost(math.exp(inner_left)) <= cost(math.exp(inner_right)):
            right = inner_right
        else:
            left = inner_left
    return math.exp((left + right) / 2)


def fit_knee(dibl, rises):
    """The knee that puts the card's DIBL shift closest, in volts, to the threshold rises {Vds: V} read
    from the middle sweeps."""
    def cost(knee):
        entry = {"dibl": dibl, "knee": knee, "dibl_body": 0.0}
        return sum((cards.dibl_shift(entry, vds, VDS_LOW, VDDH) - rise) ** 2 for vds, rise in rises.items())
    return log_search(cost, *KNEE_RANGE)


def fit_body(rises):
    """(body, surface) of the square-root body term from the constant-current threshold rises {Vsb: V}.
    For each surface potential the best body factor follows by least squares."""
    if any(rise <= 0 for rise in rises.values()):
        raise InputError(f"the threshold does not rise with reverse body bias: {rises}")

    def factor(surface):
        roots = {vsb: math.sqrt(surface + vsb) - math.sqrt(surface) for vsb in rises}
        return sum(roots[vsb] * rise for vsb, rise in rises.items()) / sum(root * root for root in roots.values()), roots

    def cost(surface):
        body, roots = factor(surface)
        return sum((body * roots[vsb] - rise) ** 2 for vsb, rise in rises.items())

    surface = log_search(cost, *SURFACE_RANGE)
    return factor(surface)[0], surface


def fit_depletion(n, slopes, surface):
    """The depletion term from the slope factors {Vsb: n} read in weak inversion with the body reverse-biased,
    by least squares on n(0) - n(Vsb) = depletion (1 / sqrt(surface) - 1 / sqrt(surface + Vsb))."""
    spans = {vsb: 1 / math.sqrt(surface) - 1 / math.sqrt(surface + vsb) for vsb in slopes}
    depletion = sum(spans[vsb] * (n - value) for vsb, value in slopes.items()) / sum(span * span for span in spans.values())
    if depletion <= 0:
        raise InputError(f"the slope factor does not fall with reverse body bias: {n:.4f} at 0 V, {slopes}")
    return depletion


def fit_current(gate, currents, figures, squares, width, temperature):
    """The current terms of one card entry from the drain currents of every sweep, {(Vds, Vsb): [A]}, and
    PSP's channel current ids and drain junction current ijd in the same sweeps, {(Vds, Vsb): {name: [A]}}.

    Vth comes by the constant-current method at VDDH. Straight lines through ln Id in weak inversion give n
    and n_low (their slopes at VDDH and the low Vds), I0 (the line at VDDH at Vth), DIBL (the shift between
    the lines at the two Vds) and the knee (the shifts at the middle Vds). With the body reverse-biased, the
    constant-current thresholds give the body term, the slopes at VDDH the depletion term, and the shift
    between the lines at VDDH and the lower middle Vds the DIBL's growth. The specific current and the two strong-inversion
    terms are then fitted in log current from 0.1 V below Vth to VDDH at the low Vds and VDDH without body
    bias, so the middle and body-biased sweeps leave them as they were.

    The floor is what the drain carries at Vgs = 0 above PSP's channel current, and the junction leakage
    is ijd there. We don't take the floor above the card's own channel, because that difference holds the
    channel's error too, which body bias would not scale down with the channel."""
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
    knee = fit_knee(dibl, {vds: rise(vds, 0.0, vth, (first, last), n) for vds in VDS_MIDDLE})
    thresholds, slopes, windows = {}, {}, {}
    for vsb in BODY_BIAS:
        biased = density[(VDDH, vsb)]
        thresholds[vsb] = crossing(gate, biased, THRESHOLD_CURRENT)
        windows[vsb] = weak_window(gate, biased, vt, next(i for i, value in enumerate(gate) if value >= thresholds[vsb]))
        slopes[vsb] = 1 / (vt * line(gate, biased, *windows[vsb])[0])
    body, surface = fit_body({vsb: threshold - vth for vsb, threshold in thresholds.items()})
    depletion = fit_depletion(n, slopes, surface)
    entry = {"vth": vth, "n": n, "n_low": n_low, "i0": i0, "dibl": dibl, "knee": knee, "dibl_body": 0.0,
             "body": body, "surface": surface, "depletion": depletion, "ispec": i0, "mobility": 0.0, "saturation": 0.0}
    # Below threshold the model stretches the gate drive by the slope ratio, so a shift of log current
    # under body bias stands for a threshold shift smaller by that ratio.
    vds, vsb = DIBL_BODY
    shape = cards.drain_shape(entry, vds, VDS_LOW, VDDH)
    unbiased = cards.slope(entry, vds, VDS_LOW, VDDH)
    factor = n * cards.slope(entry, vds, VDS_LOW, VDDH, vsb) / unbiased
    entry["dibl_body"] = (rise(vds, vsb, thresholds[vsb], windows[vsb], factor) / shape - dibl * (VDDH - VDS_LOW)) / vsb
    points = [i for i in range(0, len(gate), 5) if gate[i] >= vth - 0.1]

    def trial(x):
        return entry | {"ispec": i0 * math.exp(x[0]), "mobility": abs(x[1]), "saturation": abs(x[2])}

    def cost(x):
        candidate = trial(x)
        total = 0.0
        for i in points:
            for vds, measured in ((VDDH, density_high), (VDS_LOW, density_low)):
                model = cards.channel_current(candidate, gate[i], vds, temperature, VDDH, VDS_LOW)
                total += (math.log(model) - math.log(measured[i])) ** 2
        return total

    x, _ = nelder_mead(cost, [1.0, 0.5, 0.5], 0.5, 300)
    x, _ = nelder_mead(cost, x, 0.2, 300)
    entry = trial(x)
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


def tunnelling(saved, area):
    """Gate current per drawn area in A/m2 with the channel on: gate to source and drain at Vgs of VDDH and
    the low Vds. An on device in a held state carries it from the supply that holds its source and drain
    to the node that drives its gate."""
    top = step(VDDH)
    return abs(saved["igs"][top] + saved["igd"][top]) / area


def fit_corner(folder, process, temperature, kit_folder):
    """The card of one process corner at one temperature, from the sweeps in its run folder."""
    sweeps = {bias: read_sweep(Path(folder) / sweep_name(temperature, *bias), kit_folder) for bias in SWEEPS}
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
            entry = fit_current(gate, currents, psp, finger / length, finger * 1e-6, temperature)
            entry["gate"] = table(capacitance_high["cgg"], capacitance_low["cgg"], finger * length * 1e-12)
            entry["overlap"] = table(capacitance_high["cgdol"], capacitance_low["cgdol"], finger * 1e-6)
            entry["tunnelling"] = tunnelling(capacitance_low, finger * length * 1e-12)
            lengths.setdefault(cards.key(length), {})[cards.key(finger)] = entry
            if (kind, length, finger) in regular:
                junction[VDDH].append((finger, capacitance_high["cjd"][step(0.0)]))
                junction[VDS_LOW].append((finger, capacitance_low["cjd"][step(0.0)]))
        low_area, low_perimeter = fit_junction(junction[VDS_LOW])
        high_area, high_perimeter = fit_junction(junction[VDDH])
        measured[kind] = {"model": TYPES[kind], "lengths": lengths,
                          "junction": {"area": [low_area, high_area], "perimeter": [low_perimeter, high_perimeter]}}
    return {"process": process, "temperature": temperature, "vds_low": VDS_LOW, "vddh": VDDH,
            "vds_middle": list(VDS_MIDDLE), "body_bias": list(BODY_BIAS), "threshold_current": THRESHOLD_CURRENT,
            "devices": measured}


# cards

def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {name: rounded(item) for name, item in value.items()}
    return value


def text(card):
    """The card as JSON whose first line names its generator; one line per device entry, so a diff reads."""
    card = rounded(card)
    out = [f'{{"generator": "{GENERATOR}; do not edit",']
    for name in ("process", "temperature", "vds_low", "vddh", "vds_middle", "body_bias", "threshold_current"):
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
