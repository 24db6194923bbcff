"""The sizer: picks every device size of level_shifter from the specification, the device cards and the
wiring of its own layout, and sizes the rival cross_coupled.

A design ties the rise and fall halves together, so it is a finger width and a length for each group of
GROUPS. The search is a coordinate descent over the finger widths and lengths that the cards cover: it
tries one-step moves group by group and keeps a move that lowers the cost and meets every constraint,
until a pass keeps none or the count of evaluated candidates reaches its bound. The cost is the worst
energy per transition plus the drawn active area, each over its value at the start. Each layout round
builds and extracts the layout of the design found and sizes again with that wiring, and the run ends by
predicting everything from the extraction of the final layout.
"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import cards, equations, kit, sizes
from .equations import block as block_module
from .equations import delay, energy, hold, minimum, rival, static, wiring
from .equations.block import Conditions
from .errors import InputError
from .topology import CELLS, present

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "teal-shift size"

# finger widths and lengths in um that the cards cover for both device types, leaving out the rated cell's
FINGERS = (0.15, 0.3, 0.6, 1.2)
LENGTHS = (0.13, 0.3, 0.5, 1.0)

# devices that share one size, the rise half with the fall half
GROUPS = {
    "pair": ("MN1", "MN4"),
    "enable": ("MN2", "MN5"),
    "diode": ("MP1", "MP3"),
    "mirror": ("MP2", "MP4"),
    "reset": ("MN3", "MN6"),
    "leaker": ("MN11", "MN12"),
    "inverter_n": ("MNI",),
    "inverter_p": ("MPI",),
    "latch_up": ("MP5", "MP7"),
    "cut_off": ("MP6", "MP8"),
    "latch_down": ("MN7", "MN8"),
    "keeper": ("MN9", "MN10"),
    "enable_n": ("MNR", "MNF"),
    "enable_p": ("MPR", "MPF"),
    "output_n": ("MNO",),
    "output_p": ("MPO",),
}

# The first cut of doc/design.md with the input pair at one 1.2 um finger, the only drawable form that the
# layout script draws, the resets and leakers at 1.2/1 um, the leakiest at zero gate that one finger allows,
# and MP6 and MP8 at 0.15 um, whose gate current into VF and VR is least. As (finger width, length) per group.
START = {
    "pair": (1.2, 0.13), "enable": (0.3, 0.13), "diode": (0.15, 0.5), "mirror": (0.15, 0.5), "reset": (1.2, 1.0),
    "leaker": (1.2, 1.0),
    "inverter_n": (0.15, 0.5), "inverter_p": (1.2, 0.13), "latch_up": (0.3, 0.13), "cut_off": (0.15, 0.13),
    "latch_down": (0.3, 0.13), "keeper": (0.15, 0.13), "enable_n": (0.15, 0.13), "enable_p": (0.15, 0.13),
    "output_n": (0.3, 0.13), "output_p": (0.6, 0.13),
}

# Every binding row keeps a margin that covers the 1.33 band the predictions are held to, and the delay
# two thirds of its budget with the mismatch derate. The held state's outflow must exceed its inflow by the
# same band with the mismatch derate.
BAND = 1.33
DELAY_SHARE = 2 / 3
HOLD_MARGIN = BAND
# the W/8 fault is caught where its conversion time exceeds half a period by this factor
CATCH = 1.3
# The specification's corners, the slow one first, where a failing design most often shows it, and with
# them the two of the crossing study that the cold crossing and the held state also need.
SPEC_CORNERS = ("ss27", "tt27", "ff27")
ALL_CORNERS = ("tt27", "ss27", "ff27", "ss-40", "ff85")
COLD = "ss-40"
# The project's own row converts_0v15_own keeps the met stretch figure, conversion at VDDL 0.15 V and 1 kHz
# at the specification's corners, and the W/8 fault is held against it at the corners where it was caught.
STRETCH = Conditions(vddl=0.15, period=1e-3)
EIGHTH_CORNERS = ("tt27", "ss27")
ITERATIONS = 200
ROUNDS = 3
# candidates that the cold crossing may spend before the cost is minimised
COLD_SHARE = 40
# VDDL of the delay and energy budgets, in V
RATED_VDDL = 0.4
# VDDL points of reports/predictions.csv, in V
POINTS = (0.35, 0.4, 0.6, 0.8, 1.2)


# pair forms

def pair_form(size):
    """Refuse an input pair whose W/8 can't be drawn: it must be one finger of at least 1.2 um, whose
    eighth divides the width, or a finger count that is a multiple of 8, whose eighth divides the count."""
    if size.ng == 1 and size.w >= 1.2 - 1e-9:
        return
    if size.ng % 8 == 0:
        return
    raise InputError(f"the input pair of {size.w:g} um in {size.ng} finger(s) has no drawable eighth; it must be one "
                     "finger of at least 1.2 um or a finger count that is a multiple of 8")


def eighth(size):
    """The input pair at W/8 in the drawable form of its patch."""
    pair_form(size)
    if size.ng == 1:
        return sizes.Size(round(size.w / 8, 6), size.l, 1)
    return sizes.Size(size.w / 8, size.l, size.ng // 8)


# designs

def design_sizes(design, cell="level_shifter"):
    """A Sizes of the cell from {group: (finger, length)}."""
    devices = {}
    for group, (finger, length) in design.items():
        for name in GROUPS[group]:
            devices[name] = sizes.Size(finger, length, 1)
    missing = [device.name for device in present(cell, devices) if device.name not in devices]
    if missing:
        raise InputError(f"the design gives no size for {', '.join(missing)}")
    return sizes.Sizes(cell, kit_name(), devices)


def kit_name():
    return next(iter(kit.KITS))


def groups_of(sized, path):
    """A design {group: (finger, length)} from a sizes file whose groups share one size on the cards' grid,
    for a search that starts from an earlier design."""
    design = {}
    for group, names in GROUPS.items():
        if not any(name in sized.devices for name in names):
            design[group] = START[group]
            continue
        found = {sized.devices.get(name) for name in names}
        if len(found) != 1:
            raise InputError(f"sizes file {path}: {', '.join(names)} differ, and the sizer gives them one size")
        size = found.pop()
        if size.ng != 1 or size.w not in FINGERS or size.l not in LENGTHS:
            raise InputError(f"sizes file {path}: {names[0]} of {size.w:g}/{size.l:g} um in {size.ng} finger(s) is not "
                             "one finger of a width and length that the sizer draws")
        design[group] = (size.w, size.l)
    pair_form(sized.devices["MN1"])
    if design["pair"][0] != 1.2 or design["diode"][0] > design["mirror"][0] or design["diode"][1] != design["mirror"][1]:
        raise InputError(f"sizes file {path}: the pair or the mirror is outside what the sizer moves between")
    return design


def with_pair(sized, pair):
    return replace(sized, devices={**sized.devices, "MN1": pair, "MN4": pair})


def active_area(sized):
    """Drawn active area in um2, the channel and both diffusions of every finger, as a proxy for the
    layout's area while the search runs."""
    diffusion = cards.DIFFUSION_LENGTH * 1e6
    return sum(size.w * (size.l + 2 * diffusion) for size in sized.devices.values())


def moves(design):
    """One-step neighbours of a design in a fixed order: each group's finger width and length one step down,
    then one step up. The pair keeps its 1.2 um finger and moves in length only, and the diode side of the
    mirror stays no wider than its output side, whose lengths move together."""
    for step in (-1, 1):
        for group in GROUPS:
            finger, length = design[group]
            changes = []
            if group != "pair":
                index = FINGERS.index(finger) + step
                if 0 <= index < len(FINGERS):
                    changes.append({group: (FINGERS[index], length)})
            index = LENGTHS.index(length) + step
            if 0 <= index < len(LENGTHS):
                if group in ("diode", "mirror"):
                    changes.append({"diode": (design["diode"][0], LENGTHS[index]),
                                    "mirror": (design["mirror"][0], LENGTHS[index])})
                elif group != "mirror":
                    changes.append({group: (finger, LENGTHS[index])})
            for change in changes:
                moved = design | change
                if moved["diode"][0] <= moved["mirror"][0] + 1e-9 and moved != design:
                    yield f"{group} {'down' if step < 0 else 'up'}", moved


# figures

@dataclass
class Context:
    """What every evaluation reads: the cards, the wiring of one extraction, the rated cell and the
    conditions of the specification."""
    spec: dict
    corners: dict
    nets: dict
    couplings: dict
    kit_folder: Path
    rated: dict

    def conditions(self, vddl):
        return block_module.conditions(self.spec, vddl)

    def block(self, sized, corner, mismatch=False):
        return block_module.Block(sized, self.corners[corner], self.nets, self.rated, self.kit_folder, mismatch,
                                  self.couplings)

    @property
    def budget(self):
        return self.spec["budget"]

    @property
    def half_period(self):
        return 0.5e-3 / float(self.spec["input"]["toggle_khz"])

    @property
    def vddl_min(self):
        return float(self.spec["supply"]["vddl_min"])

    @property
    def vddl_max(self):
        return float(self.spec["supply"]["vddl_max"])


@dataclass
class Figures:
    """Predicted figures of one design, filled as far as the evaluation went. Times in s, energy in J,
    current in A, area in um2."""
    area: float = 0.0
    hold: dict = field(default_factory=dict)
    derated: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    static: dict = field(default_factory=dict)
    conversion: dict = field(default_factory=dict)
    stretch: dict = field(default_factory=dict)
    cold: float = math.nan
    eighth: float = math.nan
    eighth_stretch: dict = field(default_factory=dict)
    failed: str = ""
    excess: float = 0.0

    @property
    def worst_energy(self):
        return max(self.energy.values())

    def summary(self):
        """The figures that the W/8 preference compares, larger being worse."""
        return {"delay": max(self.derated.values()), "energy": self.worst_energy, "static": max(self.static.values()),
                "conversion": max(self.conversion.values()), "area": self.area}


def largest(values):
    """The largest of the figures, or NaN if any is NaN. max() keeps a NaN only where it comes first, and a
    garbled figure must never be taken for a good one."""
    values = list(values)
    return math.nan if any(math.isnan(value) for value in values) else max(values)


def worst_hold(block):
    """The least derated ratio of outflow to inflow of the two held states while VDDL is absent, or NaN if
    either is NaN."""
    ratios = [hold.held(block, False).derated, hold.held(block, True).derated]
    return math.nan if any(math.isnan(ratio) for ratio in ratios) else min(ratios)


def static_worst(shifter, context):
    """The larger held state's static current at the worst of the static row's supplies, the rated VDDL
    and both ends of the VDDL range. The gate current of the devices on VDDL grows with VDDL, so at the
    fast corner the top of the range sets the figure."""
    points = sorted({context.vddl_min, RATED_VDDL, context.vddl_max})
    return largest(state.total for vddl in points for state in static.static_current(shifter, context.conditions(vddl)))


def latest(edges):
    return largest(math.inf if edge.delay is None else edge.delay for edge in edges)


def evaluate(sized, context, cold="ignore", complete=False):
    """Figures of a design, checking the constraints from the cheapest up and stopping at the first that
    fails unless `complete`. `cold` is "require" where conversion at ss -40 C is a constraint, "measure"
    where its time is only wanted, and "ignore" otherwise. Each limit is judged as "not within", so that a
    NaN figure fails it."""
    found = Figures(area=active_area(sized))
    limits = context.budget
    half = context.half_period

    def fail(name, excess):
        if not found.failed:
            found.failed, found.excess = name, excess
        return not complete

    for corner in ALL_CORNERS:
        found.hold[corner] = worst_hold(context.block(sized, corner))
        if not found.hold[corner] >= HOLD_MARGIN and fail(f"hold at {corner}", HOLD_MARGIN / found.hold[corner]):
            return found
    rated, low = context.conditions(RATED_VDDL), context.conditions(context.vddl_min)
    for corner in SPEC_CORNERS:
        found.derated[corner] = latest(delay.delays(context.block(sized, corner, mismatch=True), rated))
        limit = DELAY_SHARE * float(limits["delay_ns"]) * 1e-9
        if not found.derated[corner] <= limit and fail(f"delay at {corner}", found.derated[corner] / limit):
            return found
    for corner in SPEC_CORNERS:
        shifter = context.block(sized, corner)
        edges = delay.delays(shifter, rated)
        found.delay[corner] = latest(edges)
        found.energy[corner] = largest(part.total for part in energy.energies(shifter, rated, edges))
        found.static[corner] = static_worst(shifter, context)
        found.conversion[corner] = minimum.conversion_time(shifter, low)
        energy_limit, static_limit = float(limits["energy_fj"]) * 1e-15 / BAND, float(limits["static_na"]) * 1e-9 / BAND
        if not found.energy[corner] <= energy_limit and fail(f"energy at {corner}", found.energy[corner] / energy_limit):
            return found
        if not found.static[corner] <= static_limit and fail(f"static current at {corner}", found.static[corner] / static_limit):
            return found
        if (not found.conversion[corner] <= half / BAND
                and fail(f"conversion at {context.vddl_min:g} V at {corner}", found.conversion[corner] * BAND / half)):
            return found
    stretch = replace(STRETCH, vddh=context.conditions(context.vddl_min).vddh, wire=context.conditions(context.vddl_min).wire)
    for corner in SPEC_CORNERS:
        found.stretch[corner] = minimum.conversion_time(context.block(sized, corner), stretch)
        if (not found.stretch[corner] <= stretch.period / 2 / BAND
                and fail(f"conversion at {stretch.vddl:g} V at {corner}", found.stretch[corner] * BAND / (stretch.period / 2))):
            return found
    if cold != "ignore" or complete:
        found.cold = minimum.conversion_time(context.block(sized, COLD), low)
        if cold == "require" and not found.cold <= half and fail(f"conversion at {context.vddl_min:g} V at {COLD}", found.cold / half):
            return found
    narrowed = with_pair(sized, eighth(sized.devices["MN1"]))
    found.eighth = minimum.conversion_time(context.block(narrowed, "ss27"), low)
    if complete:
        for corner in EIGHTH_CORNERS:
            found.eighth_stretch[corner] = minimum.conversion_time(context.block(narrowed, corner), stretch)
    return found


# search

@dataclass
class Search:
    """The state of one search: every design evaluated, with its figures, and the count spent."""
    context: Context
    limit: int
    cold: str = "ignore"
    spent: int = 0
    seen: dict = field(default_factory=dict)
    refused: dict = field(default_factory=dict)

    def figures(self, design, always=False):
        """The design's figures, or None once the count is spent; `always` evaluates the design a search
        starts from even so."""
        key = tuple(sorted(design.items()))
        if key not in self.seen:
            if self.spent >= self.limit and not always:
                return None
            self.spent += 1
            self.seen[key] = (design, evaluate(design_sizes(design), self.context, self.cold))
        return self.seen[key][1]


def cost(found, reference):
    return found.worst_energy / reference.worst_energy + found.area / reference.area


def descend(search, design, score, better, feasible_only=True):
    """Coordinate descent from `design` while the count allows: keep a move whose figures `better` accepts
    over the current ones under `score`, and stop after a pass that keeps none. Unless `feasible_only` is
    off, a move that fails a constraint is never kept, and the stop comes as soon as a design meets
    them all. Returns the design and its figures, and records in `search.refused` which constraint refused
    each move of the last pass."""
    current = search.figures(design, always=True)
    while True:
        kept = False
        search.refused = {}
        for _, moved in moves(design):
            found = search.figures(moved)
            if found is None:
                return design, current
            if found.failed and feasible_only:
                search.refused[found.failed] = search.refused.get(found.failed, 0) + 1
                continue
            if better(score(found), score(current)):
                design, current, kept = moved, found, True
                if not feasible_only and not found.failed:
                    return design, current
        if not kept:
            return design, current


def progress(found):
    """How far a design got through the constraints, and by how much it missed the one that stopped it, as a
    tuple that is smaller the nearer the design is to meeting them all."""
    reached = len(found.hold) + len(found.derated) + len(found.delay) + len(found.conversion) + len(found.stretch)
    return (-reached, found.excess)


def size_core(context, start=START, limit=ITERATIONS, log=None):
    """The least-cost design from `start` within `limit` candidates, with the W/8 and cold-crossing
    verdicts."""
    log = log or (lambda text: None)
    first = evaluate(design_sizes(start), context, "measure")
    spent = 1
    if first.failed:
        # Reach a design that meets every constraint first, moving towards the constraints that stop it.
        repair = Search(context, limit // 2)
        start, first = descend(repair, start, progress, lambda new, old: new < old, feasible_only=False)
        spent += repair.spent
        if first.failed:
            complete = evaluate(design_sizes(start), context, "measure", complete=True)
            raise InputError(f"no sizing meets the specification: after {spent} candidates the nearest still fails "
                             f"{first.failed} ({describe(complete, first.failed, context)})")
        log(f"a design that meets every constraint after {spent} candidates")
        first = evaluate(design_sizes(start), context, "measure")
    # The cold crossing first. Where a share of the count reaches conversion at ss -40 C, it stays a
    # constraint for the rest of the search, which then starts from there.
    origin, cold = start, "ignore"
    if first.cold > context.half_period and limit >= 8:
        probe = Search(context, min(COLD_SHARE, limit // 4), "measure")
        reached, found = descend(probe, start, lambda figures: figures.cold, lambda new, old: new < old * 0.98)
        spent += probe.spent
        if found.cold <= context.half_period:
            log(f"conversion at ss -40 C reached in {probe.spent} candidates, {found.cold * 1e9:.0f} ns")
            origin, cold = reached, "require"
        else:
            log(f"conversion at ss -40 C not reached in {probe.spent} candidates, best {found.cold * 1e9:.0f} ns")
    search = Search(context, max(limit - spent, 1), cold)
    reference = search.figures(origin, always=True)
    design, found = descend(search, origin, lambda figures: cost(figures, reference), lambda new, old: new < old - 1e-6)
    spent += search.spent
    log(f"least cost {cost(found, reference):.4f} after {spent} candidates")
    chosen, swapped = prefer_catch(search, design, found, context.half_period)
    final = evaluate(design_sizes(chosen), context, "measure", complete=True)
    return Result(design=chosen, figures=final, swapped=swapped, spent=spent, refused=dict(search.refused), cold=cold)


def caught(eighth, half):
    """Whether the W/8 fault is predicted to be caught, with its conversion time past CATCH half-periods."""
    return eighth > CATCH * half


def prefer_catch(search, design, found, half):
    """Among the designs evaluated, one no worse than the optimum in any figure whose W/8 conversion time
    exceeds CATCH half-periods, or the optimum itself. Returns the design and whether it was swapped in."""
    if caught(found.eighth, half):
        return design, False
    best = found.summary()
    for other, figures in search.seen.values():
        if figures.failed or math.isnan(figures.eighth) or not caught(figures.eighth, half):
            continue
        if all(figures.summary()[name] <= best[name] * (1 + 1e-9) for name in best):
            return other, True
    return design, False


@dataclass
class Result:
    design: dict
    figures: Figures
    swapped: bool
    spent: int
    refused: dict
    cold: str


def describe(found, failed, context):
    """The figure behind a failed constraint, in words."""
    corner = failed.split(" at ")[-1]
    if failed.startswith("hold"):
        return f"a derated ratio of {found.hold[corner]:.2f} against {HOLD_MARGIN:g}"
    if failed.startswith("delay"):
        return (f"{found.derated[corner] * 1e9:.1f} ns with the mismatch derate against "
                f"{DELAY_SHARE * float(context.budget['delay_ns']):.1f} ns, two thirds of the budget")
    if failed.startswith("energy"):
        return f"{found.energy[corner] * 1e15:.1f} fJ against {float(context.budget['energy_fj']) / BAND:.1f} fJ"
    if failed.startswith("static"):
        return f"{found.static[corner] * 1e9:.2f} nA against {float(context.budget['static_na']) / BAND:.2f} nA"
    if failed.startswith(f"conversion at {STRETCH.vddl:g} V"):
        return f"{found.stretch[corner] * 1e9:.0f} ns against {STRETCH.period / 2 / BAND * 1e9:.0f} ns"
    if failed.startswith("conversion"):
        time = found.cold if corner == COLD else found.conversion[corner]
        return f"{time * 1e9:.0f} ns against {context.half_period / BAND * 1e9:.0f} ns"
    return failed


# the rival

RIVAL_CORNER = "tt27"
# The rival's pull-downs must out-pull its pull-ups at VDDL 0.4 V at the typical corner. With one finger a
# device, the best of them does so only 1.24 times, so no larger margin is asked for.
RIVAL_MARGIN = 1.0


def size_rival(core, card):
    """The rival cross_coupled to the same load and input: the pull-down and cross-coupled pull-up pair
    whose crossing VDDL at the typical corner is lowest, among those that win at VDDL 0.4 V, with the least
    area among equals. Its input and output inverters are the core's."""
    best = None
    for down_finger in FINGERS:
        for down_length in LENGTHS:
            for up_finger in FINGERS:
                for up_length in LENGTHS:
                    down, up = sizes.Size(down_finger, down_length), sizes.Size(up_finger, up_length)
                    if rival.crossing_ratio(card, down, up, 0.4, card.vddh) <= RIVAL_MARGIN:
                        continue
                    crossing = rival.crossing_vddl(card, down, up, card.vddh)
                    area = down_finger * down_length + up_finger * up_length
                    key = (round(crossing, 4), area)
                    if best is None or key < best[0]:
                        best = (key, down, up, crossing)
    if best is None:
        raise InputError(f"no pull-down of the rival out-pulls its pull-up at VDDL 0.4 V at {RIVAL_CORNER}")
    _, down, up, crossing = best
    devices = {"MNI": core.devices["MNI"], "MPI": core.devices["MPI"], "MN1": down, "MN2": down, "MP1": up, "MP2": up,
               "MNO": core.devices["MNO"], "MPO": core.devices["MPO"]}
    return sizes.Sizes("cross_coupled", core.kit, devices), crossing, rival.crossing_ratio(card, down, up, 0.4, card.vddh)


# layout rounds

def copy_project(folder):
    """A fresh copy of the project's sources in `folder`, without build output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    return folder


def extract_copy(folder):
    """Build the core's layout and netlist in a copy of the project and extract it with signoff; returns the
    extracted netlist. Each tool's output is kept beside the copy's sources."""
    environment = os.environ | {"PYTHON": os.environ.get("PYTHON", sys.executable), "PDK": kit_name()}
    environment.pop("MAKEFLAGS", None)
    environment.pop("MAKELEVEL", None)
    for command in (["make", "--no-print-directory", "build/gds/level_shifter.gds", "build/netlist/level_shifter.spice"],
                    ["signoff", "extract", "signoff/level_shifter.toml", "level_shifter"]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment, timeout=1800)
        except FileNotFoundError:
            raise InputError(f"{command[0]} is not on PATH") from None
        (folder / f"{command[0]}.out").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise InputError(f"the layout in {folder} failed at {' '.join(command[:2])}; see {folder / command[0]}.out")
    return folder / "build/extracted/level_shifter.spice"


def layout_round(sized, folder):
    """The extracted netlist of a design's layout, and the cell's area in um2 from its GDS."""
    folder = copy_project(folder)
    (folder / "design/level_shifter.sizes.toml").write_text(text(sized, "a layout round of teal-shift size"))
    return extract_copy(folder), gds_area(folder / "build/gds/level_shifter.gds")


def gds_area(path):
    # imported here, so that the commands that never read a GDS don't load KLayout
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.dbbox()
    return box.width() * box.height()


# files

def text(sized, generator=GENERATOR):
    """A sizes file, generated, with one finger per device unless it says otherwise."""
    lines = [f"# Generated by {generator}; do not edit. Widths and lengths in um.",
             f'cell = "{sized.cell}"', f'kit = "{sized.kit}"', ""]
    for device in present(sized.cell, sized.devices):
        size = sized.devices[device.name]
        lines += [f"[device.{device.name}]", f"w = {size.w:g}", f"l = {size.l:g}"]
        if size.ng != 1:
            lines.append(f"ng = {size.ng}")
    return "\n".join(lines) + "\n"


def write_together(files):
    """Write {path: text} so that either every file is replaced or none is: each goes to a temporary file
    beside its place first, and only when all are written do they move into place."""
    staged = []
    try:
        for path, content in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
            with os.fdopen(handle, "w") as stream:
                stream.write(content)
            staged.append((name, path))
    except BaseException:
        for name, _ in staged:
            os.unlink(name)
        raise
    for name, path in staged:
        os.replace(name, path)


# the run

REQUIRED = {"supply": ("vddh", "vddl_min", "vddl_max"), "load": ("wire_ff",), "input": ("toggle_khz",),
            "budget": ("delay_ns", "energy_fj", "static_na", "area_um2")}
# candidates kept back from the first round for each later one
RESERVE = 40


def read_spec(path):
    spec = kit.read_spec(path)
    if spec.get("cell") != "level_shifter":
        raise InputError(f"specification {path}: cell {spec.get('cell')!r} is not level_shifter")
    for table, names in REQUIRED.items():
        for name in names:
            value = spec.get(table, {}).get(name) if isinstance(spec.get(table), dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise InputError(f"specification {path}: [{table}] {name} must be a number above 0")
    return spec


def limits(count, rounds):
    first = max(count - RESERVE * (rounds - 1), count // 2)
    rest = (count - first) // max(rounds - 1, 1)
    return [first] + [rest] * (rounds - 1)


@dataclass
class Round:
    number: int
    design: dict
    area: float
    figures: Figures
    spent: int


def size(spec_path, cards_folder="data/devices", design_folder="design", report_folder="reports", work_folder="build/size",
         rounds=ROUNDS, iterations=ITERATIONS, log=None, start_path=None):
    """Size both topologies, build and extract the core's layout each round, and write the sizes files and
    reports together at the end. Returns the report's text."""
    log = log or (lambda line: print(f"teal-shift size: {line}", file=sys.stderr, flush=True))
    if rounds < 1 or iterations < 1:
        raise InputError("the sizer needs at least one layout round and one candidate")
    began = time.perf_counter()
    spec = read_spec(spec_path)
    kit_folder = kit.kit_path(spec["kit"])
    corners = cards.load_all(cards_folder, ALL_CORNERS)
    for card in corners.values():
        if card.kit != spec["kit"]:
            raise InputError(f"device card {card.path} is for kit {card.kit}, the specification for {spec['kit']}")
    rated = block_module.rated_cell(kit_folder)
    start = START if start_path is None else groups_of(sizes.load_for(start_path, spec["kit"], "specification"), start_path)
    work = Path(work_folder)
    equations_time = 0.0

    def context_of(extracted):
        return Context(spec, corners, wiring.extracted(extracted), wiring.couplings(extracted), kit_folder, rated)

    log("round 0: layout of the start")
    extracted, area = layout_round(design_sizes(start), work / "round0")
    history, design, result, context = [], start, None, None
    for number, limit in enumerate(limits(iterations, rounds), 1):
        context = context_of(extracted)
        clock = time.perf_counter()
        result = size_core(context, design, limit, log)
        equations_time += time.perf_counter() - clock
        log(f"round {number}: {result.spent} candidates, layout follows")
        converged = history and result.design == history[-1].design
        if converged:
            history.append(Round(number, result.design, history[-1].area, result.figures, result.spent))
            break
        extracted, area = layout_round(design_sizes(result.design), work / f"round{number}")
        history.append(Round(number, result.design, area, result.figures, result.spent))
        design = result.design
    # the final layout's own extraction
    final_context = context_of(extracted)
    sized = design_sizes(result.design)
    clock = time.perf_counter()
    final = evaluate(sized, final_context, "measure", complete=True)
    minimums = {}
    for corner in ALL_CORNERS:
        shifter = final_context.block(sized, corner)
        minimums[corner] = minimum.minimum_vddl(shifter, final_context.conditions(final_context.vddl_min), 0.1,
                                                float(spec["supply"]["vddl_max"])).vddl
    table = predictions(sized, final_context, minimums)
    holds = {corner: [hold.held(final_context.block(sized, corner), high) for high in (False, True)] for corner in ALL_CORNERS}
    rival_sized, crossing, contention = size_rival(sized, corners[RIVAL_CORNER])
    equations_time += time.perf_counter() - clock
    total = time.perf_counter() - began
    report = report_text(spec, sized, result, history, final, minimums, holds, area, rival_sized, crossing, contention,
                         equations_time, total)
    write_together({Path(design_folder) / "level_shifter.sizes.toml": text(sized),
                    Path(design_folder) / "cross_coupled.sizes.toml": text(rival_sized),
                    Path(report_folder) / "predictions.csv": table,
                    Path(report_folder) / "sizing.md": report})
    log(f"done in {total:.0f} s, of which the equations took {equations_time:.0f} s")
    return report


def predictions(sized, context, minimums):
    """reports/predictions.csv: every figure at every corner and VDDL point, with each corner's minimum VDDL."""
    lines = [f"# Generated by {GENERATOR} from the extraction of its final layout; do not edit.",
             "corner,vddl_v,delay_rise_ns,delay_fall_ns,energy_rise_fj,energy_fall_fj,static_low_na,static_high_na,minimum_vddl_mv"]
    for corner in ALL_CORNERS:
        for vddl in POINTS:
            found = equations.figures(context.block(sized, corner), context.conditions(vddl))
            lines.append(",".join([corner, f"{vddl:g}"] + [number(found[name], scale) for name, scale in (
                ("delay_rise", 1e9), ("delay_fall", 1e9), ("energy_rise", 1e15), ("energy_fall", 1e15),
                ("static_low", 1e9), ("static_high", 1e9))] + [f"{minimums[corner] * 1e3:.1f}"]))
    return "\n".join(lines) + "\n"


def number(value, scale):
    return "inf" if math.isinf(value) else f"{value * scale:.5g}"


# the report

def margins(found, spec, area):
    """(constraint, limit, worst, corner, margin) rows at the final layout; margin is the share of the limit
    left, so the least margin binds."""
    budget, half = spec["budget"], 0.5e-3 / float(spec["input"]["toggle_khz"])
    rows = []

    def row(name, limit, values, larger_is_worse=True, unit=1.0):
        corner = max(values, key=values.get) if larger_is_worse else min(values, key=values.get)
        worst = values[corner]
        margin = (limit - worst) / limit if larger_is_worse else (worst - limit) / limit
        rows.append((name, limit * unit, worst * unit, corner, margin))

    row("delay with the mismatch derate (ns)", DELAY_SHARE * float(budget["delay_ns"]) * 1e-9, found.derated, unit=1e9)
    row("energy per transition (fJ)", float(budget["energy_fj"]) * 1e-15 / BAND, found.energy, unit=1e15)
    row("static current (nA)", float(budget["static_na"]) * 1e-9 / BAND, found.static, unit=1e9)
    row(f"conversion time at {float(spec['supply']['vddl_min']):g} V (ns)", half / BAND, found.conversion, unit=1e9)
    row(f"conversion time at {STRETCH.vddl:g} V and {1e-3 / STRETCH.period:g} kHz (ns)", STRETCH.period / 2 / BAND,
        found.stretch, unit=1e9)
    row("held state, derated outflow over inflow", HOLD_MARGIN, found.hold, larger_is_worse=False)
    row("layout area (um2)", float(budget["area_um2"]), {"layout": area})
    return rows


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def report_text(spec, sized, result, history, final, minimums, holds, area, rival_sized, crossing, contention,
                equations_time, total):
    half = 0.5e-3 / float(spec["input"]["toggle_khz"])
    vddl_min = float(spec["supply"]["vddl_min"])
    out = [f"<!-- Generated by {GENERATOR} on commit {commit()}; do not edit. -->", "# Sizing of level_shifter", "",
           f"Written by `teal-shift size` on commit {commit()}, from the device cards and the extraction of each "
           "layout round. Every figure here is predicted by the equations from the extraction of the final layout.", "",
           "## Design", "", "| Devices | W (um) | L (um) | Fingers |", "|---|---|---|---|"]
    for group, names in GROUPS.items():
        size = sized.devices[names[0]]
        out.append(f"| {', '.join(names)} | {size.w:g} | {size.l:g} | {size.ng} |")
    rows = margins(final, spec, area)
    binding = min(rows, key=lambda entry: entry[4])
    out += ["", "## Constraints", "",
            f"Each limit carries the margin that the predictions need: two thirds of the delay budget with the mismatch "
            f"derate, and the {BAND} band of the predictions on energy, static current and conversion time.", "",
            "| Constraint | Limit | Worst | Corner | Margin |", "|---|---|---|---|---|"]
    for name, limit, worst, corner, margin in rows:
        out.append(f"| {name} | {limit:.4g} | {worst:.4g} | {corner} | {margin * 100:.1f} % |")
    refused = ", ".join(f"{name} ({count})" for name, count in sorted(result.refused.items(), key=lambda item: -item[1]))
    out += ["", f"The binding constraint is the {binding[0].split(' (')[0]}, with {binding[4] * 100:.1f} % left at {binding[3]}. "
            f"In the last pass of the search, the moves that would have lowered the cost were refused by: {refused or 'none'}.", "",
            "## Search and layout rounds", "",
            f"The search evaluated {sum(entry.spent for entry in history)} candidates in {len(history)} round(s), "
            f"against a bound of {ITERATIONS}. Each round sizes with the wiring of the layout before it, and round 0 is "
            "the layout of the start.", "",
            "| Round | Candidates | Layout area (um2) | Derated delay (ns) | Energy (fJ) | W/8 conversion (ns) |",
            "|---|---|---|---|---|---|"]
    for entry in history:
        worst = entry.figures.summary()
        out.append(f"| {entry.number} | {entry.spent} | {entry.area:.1f} | {worst['delay'] * 1e9:.1f} | "
                   f"{worst['energy'] * 1e15:.1f} | {entry.figures.eighth * 1e9:.0f} |")
    last = history[-1].figures
    moved = [(name, last.summary()[key], final.summary()[key]) for name, key in (
        ("derated delay", "delay"), ("energy", "energy"), ("static current", "static"),
        (f"conversion at {vddl_min:g} V", "conversion"))]
    moved.append(("W/8 conversion", last.eighth, final.eighth))
    out += ["", "The last round predicted with the wiring of the layout before it. The extraction of the final layout "
            "moved its worst figures by:", "", "| Figure | Last round | Final layout | Move |", "|---|---|---|---|"]
    for name, before, after in moved:
        out.append(f"| {name} | {before * 1e9 if 'energy' not in name else before * 1e15:.4g} | "
                   f"{after * 1e9 if 'energy' not in name else after * 1e15:.4g} | {(after / before - 1) * 100:+.2f} % |")
    predicted_catch = caught(final.eighth, half)
    out += ["", "## The W/8 fault", "",
            f"With the input pair at W/8, the predicted conversion time at ss and {vddl_min:g} V is {final.eighth * 1e9:.0f} ns, "
            f"against {CATCH * half * 1e9:.0f} ns ({CATCH} half-periods) for a catch. "
            + ("The fault is predicted to be caught." if predicted_catch else
               "The fault is predicted not to be caught, and it stays a listed miss. No design that the search evaluated "
               "was no worse than the optimum in every figure and caught it.")
            + (" The catching design was taken in place of the optimum, being no worse in any figure." if result.swapped else ""),
            "", f"The same fault is held against the project's row converts_0v15_own, conversion at VDDL {STRETCH.vddl:g} V and "
            f"{1e-3 / STRETCH.period:g} kHz, where the half-period is {STRETCH.period / 2 * 1e6:.0f} us and a catch needs "
            f"{CATCH * STRETCH.period / 2 * 1e6:.0f} us. With the pair at W/8 the predicted conversion time there is:", "",
            "| Corner | W/8 conversion (us) | Caught |", "|---|---|---|"]
    for corner, value in final.eighth_stretch.items():
        out.append(f"| {corner} | {'lost edge' if math.isinf(value) else f'{value * 1e6:.1f}'} | "
                   f"{'yes' if caught(value, STRETCH.period / 2) else 'no'} |")
    out += ["", "## Held state with VDDL absent", "",
            f"Each held state's outflow and inflow at the output that must stay low, at {hold.LEVEL:g} V, from a DC solve "
            "of the state with IN and INB at 0 V. The derated ratio has the mirror, the input device, the reset and the "
            "leaker at the mismatch derate against the hold.", "",
            "| Corner | Output | Mirrored (fA) | Gate (fA) | Reset (fA) | Leaker (fA) | Ratio | Derated |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, found in holds.items():
        for state in found:
            out.append(f"| {corner} | {state.output} | {state.mirrored * 1e15:.4g} | {state.gate * 1e15:.4g} | "
                       f"{state.reset * 1e15:.4g} | {state.leaker * 1e15:.4g} | {state.ratio:.2f} | {state.derated:.2f} |")
    out += ["", "## Minimum VDDL and the cold crossing", "", "| Corner | Minimum VDDL (mV) |", "|---|---|"]
    for corner, value in minimums.items():
        out.append(f"| {corner} | {value * 1e3:.1f} |")
    out += ["", f"At ss and -40 C the predicted conversion time at {vddl_min:g} V is "
            + (f"{final.cold * 1e9:.0f} ns" if math.isfinite(final.cold) else "infinite, an edge does not convert")
            + f" against a half-period of {half * 1e9:.0f} ns. "
            + ("It was held as a constraint of the search." if result.cold == "require" else
               "The search did not reach conversion there while meeting every binding row, so the case stays pending."),
            "", "## The rival", "", "| Devices | W (um) | L (um) |", "|---|---|---|"]
    for names in (("MN1", "MN2"), ("MP1", "MP2"), ("MNI",), ("MPI",), ("MNO",), ("MPO",)):
        size = rival_sized.devices[names[0]]
        out.append(f"| {', '.join(names)} | {size.w:g} | {size.l:g} |")
    out += ["", f"At {RIVAL_CORNER} the pull-downs reach the crossing at a VDDL of {crossing * 1e3:.1f} mV, and at VDDL 0.4 V "
            f"they out-pull the pull-ups {contention:.1f} times.", "", "## Run time", "",
            f"The equations took {equations_time:.0f} s and the whole command {total:.0f} s, with its {len(history) + 1} layout "
            "builds and extractions.", ""]
    return "\n".join(out)
