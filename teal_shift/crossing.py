"""The crossing study: the benches of the extracted block at the corners that CI does not run.

Each point runs a built bench deck once, in its own folder beside a copy of the kit's .spiceinit, with the
deck's corner, temperature, parameters and cell replaced and the extracted netlist included, its resistors
and capacitors scaled where the point asks. The collapse bench is also drawn with mismatch at the
temperature ends, each sample a run of its own with a fixed seed. A figure is judged only against a row of
the specification that sets it at the point's conditions. A run that fails or prints no figure fails the
whole study.
"""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import datasheet, kit, sizes
from .errors import InputError

FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\b")
TROUBLE = kit.TROUBLE
CORE = "level_shifter"
RIVAL = "cross_coupled"
CELLS = (CORE, RIVAL)

# figures that each bench prints, all of them limited from above
KINDS = {
    "convert": ("wrong_edges",),
    "transition": ("delay_ns", "energy_fj"),
    "static": ("current_na",),
    "ripple": ("spurious", "rail_pct"),
    "bounce": ("spurious", "rail_pct"),
    "collapse": ("spurious",),
    "minimum": ("vddl_min_mv",),
    "rival_transition": ("delay_ns", "energy_fj"),
}
# A count that is not zero means the block lost its state or an edge, whether or not a row judges it there.
FUNCTION = ("wrong_edges", "spurious")
# the longest runs first, so that the last worker does not start a long run alone
ORDER = ("minimum", "ripple", "bounce", "convert", "transition", "rival_transition", "static", "collapse")


@dataclass(frozen=True)
class Point:
    bench: str
    process: str
    temp: float
    params: dict = field(default_factory=dict)
    cell: str = CORE
    scale: float = 1.0
    sample: int = 0

    def __hash__(self):
        return hash(self.name)

    @property
    def name(self):
        extra = "".join(f"-{key}{value}" for key, value in self.params.items())
        passives = f"-rc{self.scale:g}" if self.scale != 1 else ""
        prefix = f"{self.cell}-" if self.cell != CORE else ""
        drawn = f"-sample{self.sample}" if self.sample else ""
        return f"{prefix}{self.bench}-{self.process}{self.temp:g}{extra}{passives}{drawn}"

    @property
    def figures(self):
        return SAMPLED_FIGURES if self.sample else KINDS[self.bench]

    @property
    def seed(self):
        return SEED_BASE + self.sample if self.sample else None


# the points of the study
VDDLS = (0.35, 0.4)
PERIODS = ("10u", "1m")
SUPPLIED = ("convert", "transition", "static", "ripple", "bounce", "collapse")
TEMPERATURE_CORNERS = (("ss", -40), ("sf", -40), ("fs", -40), ("ff", 85), ("sf", 85), ("fs", 85))
# R and C together at one end with the wire at the same end, so that each passive extreme meets ss and ff
PASSIVE_CORNERS = ((0.8, "5f"), (1.2, "20f"))

# collapse with mismatch
SAMPLES = 40
# A sample's seed is this base plus its number. signoff seeds each sample of its own rows with the sample's
# number alone, so these draws repeat none of a sign-off's.
SEED_BASE = 9000
SAMPLED_FIGURES = ("spurious", "low_max", "high_min")


def corner(process, temp, scale=1.0, wire=None):
    load = {"cwire": wire} if wire else {}
    return [*(Point(bench, process, temp, {"vddl": vddl, **load}, scale=scale) for bench in SUPPLIED for vddl in VDDLS),
            *(Point("minimum", process, temp, {"period": period, **load}, scale=scale) for period in PERIODS)]


def samples(process, temp):
    """The collapse bench's mismatch samples at the rated VDDL, where signoff runs collapse_spurious_mc."""
    return [Point("collapse", process, temp, {"vddl": 0.4}, sample=sample) for sample in range(1, SAMPLES + 1)]


def rival_points():
    found = []
    for process in ("tt", "ss", "ff"):
        for vddl in VDDLS:
            found += [Point("convert", process, 27, {"vddl": vddl}, RIVAL), Point("rival_transition", process, 27, {"vddl": vddl}, RIVAL),
                      Point("transition", process, 27, {"vddl": vddl})]
    return found


POINTS = [*(point for process, temp in TEMPERATURE_CORNERS for point in corner(process, temp)),
          *(point for process in ("ss", "ff") for scale, wire in PASSIVE_CORNERS for point in corner(process, 27, scale, wire)),
          *rival_points(),
          *(point for process, temp in TEMPERATURE_CORNERS for point in samples(process, temp))]


# decks

def options(config):
    """The simulator options of the sign-off configuration, so that the study integrates as sign-off does."""
    data = sizes.read_toml(config, "sign-off configuration")
    value = data.get("spice", {}).get("options", "")
    if not isinstance(value, str):
        raise InputError(f"sign-off configuration {config}: spice.options is not a string")
    return value


def without_block(bench_text):
    """The bench deck less the copy of the cell that xschem puts in, and less its .end."""
    cells = "|".join(CELLS)
    text = re.sub(rf"(?ims)^\.subckt (?:{cells})\b.*?^\.ends\b[^\n]*\n", "", bench_text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def deck(bench_text, netlist, point, simulator_options=""):
    """The bench deck at the point, with the point's cell taken from the netlist in place of the schematic
    copy that xschem put in."""
    text = without_block(bench_text)
    section = f"mos_{point.process}_mismatch" if point.sample else f"mos_{point.process}"
    text, found = re.subn(r"(?m)^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib {section}", text)
    if found != 1:
        raise InputError(f"bench {point.bench} has no line '.lib cornerMOSlv.lib mos_CORNER' to set the corner in")
    text, found = re.subn(rf"(?m)^(x\w+ .* )(?:{'|'.join(CELLS)})$", rf"\g<1>{point.cell}", text)
    if not found:
        raise InputError(f"bench {point.bench} instantiates none of {', '.join(CELLS)}")
    settings = [f".temp {point.temp:g}", f".include {Path(netlist).resolve()}"]
    # The seed may follow the netlist, as ngspice reads it from the .option lines before it draws; a deck
    # with it on the second line gives the same sample.
    choices = ([f"seed={point.seed}"] if point.sample else []) + ([simulator_options] if simulator_options else [])
    if choices:
        settings.append(f".option {' '.join(choices)}")
    settings += [f".param {key}={value}" for key, value in point.params.items()]
    return text + "\n".join(settings) + "\n.end\n"


def scaled(netlist_text, factor):
    """The netlist with the value of every resistor and capacitor multiplied by factor."""
    lines = []
    for line in netlist_text.splitlines():
        if line[:1] in "RrCc":
            fields = line.split()
            try:
                fields[3] = f"{kit.spice_number(fields[3]) * factor:.6g}"
            except (IndexError, ValueError):
                raise InputError(f"netlist line {line!r} gives no value to scale") from None
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


# runs

def figures(text, point):
    """The point's figures from its run's output; a failed run, a missing figure or one that is not a finite
    number is an error."""
    if trouble := TROUBLE.search(text):
        raise InputError(f"{point.name}: ngspice failed: {trouble[0].strip()}")
    found = {}
    for name in point.figures:
        values = re.findall(rf"(?mi)^{name}\s*=\s*(\S+)", text)
        if not values:
            raise InputError(f"{point.name}: the run printed no {name}")
        try:
            numbers = {float(value) for value in values}
        except ValueError:
            raise InputError(f"{point.name}: the run printed {name} as {values[0]!r}") from None
        if len(numbers) != 1 or not all(map(math.isfinite, numbers)):
            raise InputError(f"{point.name}: the run printed {name} as {', '.join(values)}")
        found[name] = numbers.pop()
    return found


def run(point, benches, netlists, folder, kit_root, simulator_options=""):
    bench = Path(benches) / f"{point.bench}.spice"
    if not bench.is_file():
        raise InputError(f"no bench deck {bench}; run make build first")
    place = Path(folder) / point.name
    netlist = Path(netlists[point.cell])
    if point.scale != 1:
        place.mkdir(parents=True, exist_ok=True)
        copy = place / netlist.name
        copy.write_text(scaled(netlist.read_text(), point.scale))
        netlist = copy
    text = kit.simulate(place, deck(bench.read_text(), netlist, point, simulator_options), kit_root, point.name)
    return figures(text, point)


# judging against the specification

def vddls(row):
    wanted = row.get("at", {}).get("vddl")
    return [] if wanted is None else [float(value) for value in (wanted if isinstance(wanted, list) else [wanted])]


def applies(row, point, rated):
    """Whether the row sets its limit at the point's conditions; the corner's parameters stand in for the
    ones that the point leaves at their rated values."""
    for key, wanted in row.get("at", {}).items():
        if key == "vddl":
            if not any(math.isclose(float(point.params.get("vddl", rated["vddl"])), value) for value in vddls(row)):
                return False
        elif key == "temp":
            if float(wanted) != point.temp:
                return False
        elif str(point.params.get(key, rated.get(key))) != str(wanted):
            return False
    return True


def conditions(row):
    return ", ".join(f"{key} {value}" for key, value in row.get("at", {}).items()) or "every point"


def judge(point, figure, value, rows, rated):
    """(limit, verdict) of one figure. The minimum VDDL is held against the lowest VDDL at which a convert
    row asks for conversion at the point's period."""
    if point.bench == "minimum":
        candidates = [(row, 1000 * min(vddls(row))) for row in rows
                      if row["figure"] == "convert.wrong_edges" and vddls(row) and "max" in row and not row.get("samples")]
        matched = [(row, limit) for row, limit in candidates
                   if str(point.params.get("period", rated["period"])) == str(row["at"].get("period", rated["period"]))]
    else:
        candidates = [(row, row["max"]) for row in rows
                      if row["figure"] == f"{point.bench}.{figure}" and "max" in row and not row.get("samples")
                      and row.get("cell", CORE) == point.cell]
        matched = [(row, limit) for row, limit in candidates if applies(row, point, rated)]
    binding = [pair for pair in matched if not pair[0].get("stretch")]
    matched = binding or matched
    if matched:
        row, limit = min(matched, key=lambda pair: pair[1])
        verdict = "yes" if value <= limit else "no"
        return f"at most {limit:g} ({row['name']})", verdict + (", stretch" if row.get("stretch") else "")
    if candidates:
        row, limit = sorted(candidates, key=lambda pair: bool(pair[0].get("stretch")))[0]
        return f"at most {limit:g}, set at {conditions(row)}", "not judged"
    return "none", "not judged"


# the report

def label(point):
    setting = f"{point.params['vddl']:g} V" if "vddl" in point.params else point.params["period"]
    passives = f"R, C x{point.scale:g}" if point.scale != 1 else "R, C as extracted"
    wire = f"wire {kit.spice_number(point.params['cwire']) * 1e15:g} fF" if "cwire" in point.params else "rated wire"
    return setting, f"{passives}, {wire}"


def checked(points, results):
    """The figures of every point, or an error naming each point whose run gave none or too few."""
    missing = [point.name for point in points if point not in results]
    missing += [f"{point.name} ({name})" for point in points if point in results for name in point.figures
                if not isinstance(results[point].get(name), float) or not math.isfinite(results[point][name])]
    if missing:
        raise InputError(f"the crossing study has no figure for {', '.join(missing)}")
    return results


def worst(points, results, figure):
    """The point with the largest value of the figure, the first of equal ones."""
    return max(points, key=lambda point: results[point][figure])


def kind_table(bench, points, results, rows, rated):
    figure_names = KINDS[bench]
    setting = "Period" if bench == "minimum" else "VDDL"
    header = f"| Run | Process | Temperature (C) | {setting} | Passives |" + "".join(f" {name} | Limit | Holds |" for name in figure_names)
    lines = [f"## {bench}", "", header, "|---" * (5 + 3 * len(figure_names)) + "|"]
    verdicts = {}
    for point in points:
        condition, passives = label(point)
        cells = [point.name, point.process, f"{point.temp:g}", condition, passives]
        for name in figure_names:
            limit, verdict = judge(point, name, results[point][name], rows, rated)
            verdicts[point, name] = verdict
            cells += [f"{results[point][name]:.4g}", limit, verdict]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    for name in figure_names:
        point = worst(points, results, name)
        lines.append(f"The worst {name} is {results[point][name]:.4g}, in {point.name} ({verdicts[point, name]}).")
    return lines, verdicts


def sampled_row(rows, point, rated):
    """The binding row that every mismatch sample of the point must meet, the locked file's before one of our
    own at the same limit; an error if the specification has none."""
    found = [row for row in rows if row["figure"] == f"{point.bench}.spurious" and "max" in row and row.get("samples")
             and "statistic" not in row and not row.get("stretch") and applies(row, point, rated)]
    if not found:
        raise InputError(f"no row of the specification judges every mismatch sample of {point.bench}.spurious")
    return min(found, key=lambda row: (row["max"], row.get("origin") != "limits"))


def sampled_table(points, results, rows, rated):
    """The collapse bench's samples, one line per corner, and a line for each corner that loses the held state."""
    corners = {}
    for point in points:
        corners.setdefault((point.process, point.temp), []).append(point)
    seeds = sorted(point.seed for point in points)
    sections = sorted({f"mos_{point.process}_mismatch" for point in points})
    lines = ["## collapse with mismatch", "",
             f"Each corner runs the collapse bench at VDDL {points[0].params['vddl']:g} V with the kit's mismatch sections "
             f"({', '.join(sections)}), one run per sample. A sample's seed is {SEED_BASE} plus its number, {seeds[0]} to "
             f"{seeds[-1]} here. signoff seeds the samples of its own rows with their numbers alone, so none of these draws "
             "repeats one of a sign-off's. A sample loses the held state where its spurious passes the row's limit. The worst "
             "low_max is the highest OUT of the block held low, and the worst high_min the lowest OUT of the block held high, "
             "while VDDL is off.", "",
             "| Process | Temperature (C) | Samples | Samples that lose the state | Worst low_max (V) | In sample | "
             "Worst high_min (V) | In sample | Limit | Holds |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for (process, temp), drawn in corners.items():
        row = sampled_row(rows, drawn[0], rated)
        lost = [point for point in drawn if results[point]["spurious"] > row["max"]]
        high = max(drawn, key=lambda point: results[point]["low_max"])
        low = min(drawn, key=lambda point: results[point]["high_min"])
        lines.append(f"| {process} | {temp:g} | {len(drawn)} | {len(lost)} | {results[high]['low_max']:.4g} | {high.sample} | "
                     f"{results[low]['high_min']:.4g} | {low.sample} | at most {row['max']:g} in every sample ({row['name']}) | "
                     f"{'no' if lost else 'yes'} |")
        if lost:
            numbers = ", ".join(str(point.sample) for point in sorted(lost, key=lambda point: point.sample))
            misses.append(f"collapse with mismatch at {process} and {temp:g} C: {len(lost)} of {len(drawn)} samples "
                          f"lose the held state (sample{'s' if len(lost) > 1 else ''} {numbers})")
    return lines, misses


def rival_table(points, results):
    lines = ["## The rival", "",
             "The rival's conversion and transition beside the core's transition at the same point. The saving is "
             "100 (1 - core energy / rival energy).", "",
             "| Process | Temperature (C) | VDDL (V) | Rival wrong_edges | Rival delay_ns | Core delay_ns | Rival energy_fj | Core energy_fj | Saving (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    by_name = {point.name: point for point in results}
    for point in points:
        if point.bench != "rival_transition":
            continue
        core = by_name.get(Point("transition", point.process, point.temp, point.params).name)
        converting = by_name.get(Point("convert", point.process, point.temp, point.params, RIVAL).name)
        if core is None or converting is None:
            raise InputError(f"{point.name} has no core transition or rival convert run at the same point")
        rival, ours = results[point], results[core]
        saving = 100 * (1 - ours["energy_fj"] / rival["energy_fj"])
        lines.append(f"| {point.process} | {point.temp:g} | {point.params['vddl']:g} | {results[converting]['wrong_edges']:g} | "
                     f"{rival['delay_ns']:.4g} | {ours['delay_ns']:.4g} | {rival['energy_fj']:.4g} | {ours['energy_fj']:.4g} | {saving:.1f} |")
    return lines


def summary(verdicts, results, sampled_misses=()):
    def listed(found):
        return [f"{point.name}: {name} {results[point][name]:.4g}" for point, name in found]

    misses = [(point, name) for (point, name), verdict in verdicts.items() if verdict == "no"]
    stretch = [(point, name) for (point, name), verdict in verdicts.items() if verdict == "no, stretch"]
    stopped = [(point, name) for (point, name), verdict in verdicts.items()
               if verdict == "not judged" and name in FUNCTION and results[point][name] > 0]
    lines = ["## Misses", ""]
    groups = [("Limits missed", listed(misses) + list(sampled_misses)), ("Stretch rows missed", listed(stretch)),
              ("Lost edges or states where no row judges the figure", listed(stopped))]
    for title, found in groups:
        if found:
            lines += [f"{title}:", "", *(f"- {entry}" for entry in found), ""]
    if not any(found for _, found in groups):
        lines += ["Every judged figure holds, and no point loses an edge or a state.", ""]
    return lines


def table(points, results, rows, rated, commit, netlists, seconds=None, jobs=None):
    results = checked(points, results)
    lines = [f"<!-- Generated by make crossing on commit {commit}; do not edit. -->", "# Crossing study", "",
             f"Each point is one run of a bench on signoff's extraction, {' or '.join(f'`{path}`' for path in netlists)}, on commit {commit}. "
             "A figure is judged only where a row of the specification sets its limit, and elsewhere the nearest row's "
             "limit stands beside it, marked not judged."]
    if seconds is not None:
        lines[-1] += f" The {len(points)} runs, {jobs} at a time, took {seconds / 60:.1f} minutes."
    lines.append("")
    verdicts, sampled_misses = {}, []
    for bench in KINDS:
        found = [point for point in points if point.bench == bench and point.cell == CORE and not point.sample]
        if found:
            kind_lines, kind_verdicts = kind_table(bench, found, results, rows, rated)
            lines += kind_lines + [""]
            verdicts |= kind_verdicts
        if drawn := [point for point in points if point.bench == bench and point.sample]:
            sampled_lines, misses = sampled_table(drawn, results, rows, rated)
            lines += sampled_lines + [""]
            sampled_misses += misses
    if any(point.cell == RIVAL for point in points):
        lines += rival_table(points, results) + [""]
    return "\n".join(lines + summary(verdicts, results, sampled_misses)).rstrip("\n") + "\n"


def study(benches, netlists, folder, kit_root, config, commit, jobs=2, points=POINTS):
    """Run every point, JOBS at a time, and return the report. Each failed run is named before the study fails."""
    needed = {point.cell for point in points}
    for cell in needed:
        if cell not in netlists or not Path(netlists[cell]).is_file():
            raise InputError(f"no netlist {netlists.get(cell, cell)} for {cell}")
    simulator_options = options(config)
    corners, rows, _, _ = datasheet.read_specification(config)
    rated = corners[0]["params"]
    start = time.monotonic()
    results, failures = {}, []
    with ThreadPoolExecutor(jobs) as pool:
        ordered = sorted(points, key=lambda point: ORDER.index(point.bench))
        futures = {point: pool.submit(run, point, benches, netlists, folder, kit_root, simulator_options) for point in ordered}
        for point, future in futures.items():
            try:
                results[point] = future.result()
            except InputError as error:
                failures.append(str(error))
    if failures:
        raise InputError(f"{len(failures)} of {len(points)} crossing runs failed:\n" + "\n".join(failures))
    return table(points, results, rows, rated, commit, [netlists[cell] for cell in CELLS if cell in needed],
                 time.monotonic() - start, jobs)
