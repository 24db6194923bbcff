"""The behavioural model's edge window, from runs of the extracted block.

make model-timing runs the transition bench over the VDDL range at tt, ss and ff with mismatch samples and
the pulse bench over a sweep of widths, both through signoff sim. This module reads every run's log, checks
that no run is missing, picks the fastest and the slowest edge and writes the tables that the model's tests
hold it against, with a short report. Delays run from IN at VDDL/2 to OUT at VDDH/2, as in the transition bench.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import datasheet, kit
from .errors import InputError

EDGE_COLUMNS = ["corner", "vddl_v", "sample", "rise_ns", "fall_ns"]
PULSE_COLUMNS = ["corner", "vddl_v", "width_ns", "sense", "in_ns", "out_ns", "passed", "returned"]
SENSES = ("high", "low")
GENERATED = re.compile(r"make model-timing on commit [0-9a-f]{7,40}")
FOLDER = re.compile(r"(?P<corner>[a-z]+)_(?P<params>.+?)(?:_sample_(?P<sample>\d+))?")
# Transition bench figures in seconds, pulse bench figures as printed
EDGE_FIGURES = ("delay_rise", "delay_fall")
PULSE_FIGURES = tuple(f"{sense}_{name}" for sense in SENSES for name in ("in_ns", "out_ns", "passed", "returned"))
# The transition bench reads an edge that OUT has not followed within its 5 us half-period past it.
LOST_NS = 5000
CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}
# Forty samples reach about 2.2 sigma, so the window is widened to the 3 sigma points of their spread.
SIGMAS = 3


@dataclass(frozen=True)
class Edge:
    corner: str
    vddl: float
    sample: int
    rise_ns: float
    fall_ns: float

    @property
    def where(self):
        drawn = f" sample {self.sample}" if self.sample else ""
        return f"{self.corner} {self.vddl:g} V{drawn}"


@dataclass(frozen=True)
class Pulse:
    corner: str
    vddl: float
    width_ns: float
    sense: str
    in_ns: float
    out_ns: float
    passed: bool
    returned: bool


# reading the runs

def parameters(text):
    fields = text.split("_")
    if len(fields) % 2:
        raise InputError(f"run folder parameters {text!r} are not name and value pairs")
    return dict(zip(fields[::2], fields[1::2]))


def figures(log, names):
    """{name: value} from a run's log; a failed run, or a figure missing, repeated or not a finite number, is an error."""
    if not log.is_file():
        raise InputError(f"{log} does not exist; the run did not finish")
    text = log.read_text(errors="replace")
    if trouble := kit.TROUBLE.search(text):
        raise InputError(f"{log}: ngspice failed: {trouble[0].strip()}")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise InputError(f"{log} prints {name} {len(values)} times, where once was expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise InputError(f"{log} prints {name} as {values[0]!r}") from None
        if not math.isfinite(found[name]):
            raise InputError(f"{log} prints {name} as {values[0]}")
    return found


def runs(folder, bench):
    """(corner, {parameter: text}, sample, log) of each run of a bench under a signoff sim folder."""
    place = Path(folder) / "spec" / bench
    if not place.is_dir():
        raise InputError(f"{place} does not exist; run make model-timing")
    found = []
    for run in sorted(place.iterdir()):
        match = FOLDER.fullmatch(run.name)
        if not match:
            raise InputError(f"{run} is not a run folder of signoff sim")
        found.append((match["corner"], parameters(match["params"]), int(match["sample"] or 0), run / "run.log"))
    if not found:
        raise InputError(f"{place} holds no runs")
    return found


def vddl_of(values, where):
    try:
        return float(values["vddl"])
    except (KeyError, ValueError):
        raise InputError(f"{where} has no VDDL") from None


def read_edges(folder, corners, vddls, samples):
    """Every edge of the transition runs, which must be the nominal and `samples` drawn runs at each corner
    and VDDL, and nothing else."""
    edges = []
    for corner, values, sample, log in runs(folder, "transition"):
        found = figures(log, EDGE_FIGURES)
        edges.append(Edge(corner, vddl_of(values, log.parent), sample, found["delay_rise"] * 1e9, found["delay_fall"] * 1e9))
    counts = {}
    for edge in edges:
        counts.setdefault((edge.corner, edge.vddl), set()).add(edge.sample)
    wanted = {(corner, vddl) for corner in corners for vddl in vddls}
    for point in sorted(wanted | set(counts)):
        if point not in wanted:
            raise InputError(f"{folder} holds runs at {point[0]} {point[1]:g} V, which were not asked for")
        drawn = counts.get(point, set())
        if 0 not in drawn or len(drawn) != samples + 1:
            raise InputError(f"{folder} holds {len(drawn)} runs at {point[0]} {point[1]:g} V, not the nominal and {samples} samples")
    return edges


def read_pulses(folder, corners, vddls, widths_ns):
    """Both pulses of every pulse run, which must cover each corner, VDDL and width once."""
    pulses = []
    seen = set()
    for corner, values, sample, log in runs(folder, "pulse"):
        if sample:
            raise InputError(f"{log.parent} is a mismatch sample, and the pulse bench is run nominal")
        vddl = vddl_of(values, log.parent)
        try:
            width = kit.spice_number(values["width"]) * 1e9
        except (KeyError, ValueError, InputError):
            raise InputError(f"{log.parent} has no pulse width") from None
        found = figures(log, PULSE_FIGURES)
        for sense in SENSES:
            pulses.append(Pulse(corner, vddl, width, sense, found[f"{sense}_in_ns"], found[f"{sense}_out_ns"],
                                found[f"{sense}_passed"] > 0.5, found[f"{sense}_returned"] > 0.5))
        seen.add((corner, vddl, round(width, 6)))
    wanted = {(corner, vddl, round(width, 6)) for corner in corners for vddl in vddls for width in widths_ns}
    if seen != wanted:
        missing = sorted(wanted - seen)
        extra = sorted(seen - wanted)
        raise InputError(f"{folder} pulse runs differ from those asked for: missing {missing[:3]}, not asked for {extra[:3]}")
    return pulses


# the window

def candidates(edges):
    if not edges:
        raise InputError("there are no edges to pick from")
    return [(edge.rise_ns, "rise", edge) for edge in edges] + [(edge.fall_ns, "fall", edge) for edge in edges]


def fastest(edges):
    """(delay in ns, rise or fall, edge) of the fastest edge of all."""
    return min(candidates(edges), key=lambda item: item[0])


def slowest(edges):
    """(delay in ns, rise or fall, edge) of the slowest edge of all."""
    return max(candidates(edges), key=lambda item: item[0])


def spread(delays, sigmas):
    """The delays at `sigmas` standard deviations either side of a log-normal fit to mismatch samples, in ns."""
    if len(delays) < 2:
        raise InputError(f"{len(delays)} samples give no spread")
    logs = np.log(np.asarray(delays, dtype=float))
    middle, deviation = logs.mean(), logs.std(ddof=1)
    return float(np.exp(middle - sigmas * deviation)), float(np.exp(middle + sigmas * deviation))


def spreads(edges, sigmas=SIGMAS):
    """{(corner, vddl, rise or fall): (early, late)} of the mismatch samples at each point and edge."""
    found = {}
    for corner, vddl in sorted({(edge.corner, edge.vddl) for edge in edges}):
        drawn = [edge for edge in edges if (edge.corner, edge.vddl) == (corner, vddl) and edge.sample]
        found[corner, vddl, "rise"] = spread([edge.rise_ns for edge in drawn], sigmas)
        found[corner, vddl, "fall"] = spread([edge.fall_ns for edge in drawn], sigmas)
    return found


def window(edges, sigmas=SIGMAS):
    """The model's window in ns. It opens at the fastest edge run or at the early end of the spread, whichever
    is sooner, rounded down to 0.1 ns, and closes at the slowest edge run or the late end of the spread,
    whichever is later, rounded up to 100 ns. A lost edge, which the transition bench reads past the
    half-period, has no window."""
    delay, edge_name, edge = slowest(edges)
    if delay >= LOST_NS:
        raise InputError(f"the {edge_name} edge at {edge.where} reads {delay:.0f} ns, a lost edge, which no window bounds")
    bounds = spreads(edges, sigmas).values()
    early = min(fastest(edges)[0], *(low for low, _ in bounds))
    late = max(delay, *(high for _, high in bounds))
    return math.floor(early * 10) / 10, math.ceil(late / 100) * 100


# tables

def number(value):
    return f"{value:.6g}"


def edges_csv(edges, revision):
    lines = [f"# Generated by make model-timing on commit {revision}; do not edit.", ",".join(EDGE_COLUMNS)]
    lines += [f"{edge.corner},{edge.vddl:g},{edge.sample},{number(edge.rise_ns)},{number(edge.fall_ns)}" for edge in edges]
    return "\n".join(lines) + "\n"


def pulses_csv(pulses, revision):
    lines = [f"# Generated by make model-timing on commit {revision}; do not edit.", ",".join(PULSE_COLUMNS)]
    lines += [f"{pulse.corner},{pulse.vddl:g},{number(pulse.width_ns)},{pulse.sense},{number(pulse.in_ns)},"
              f"{number(pulse.out_ns)},{int(pulse.passed)},{int(pulse.returned)}" for pulse in pulses]
    return "\n".join(lines) + "\n"


def table_rows(path, columns):
    """[(line, {column: text})] of a table of make model-timing."""
    words, rows = datasheet.table(path, columns, "the table of make model-timing")
    if not GENERATED.fullmatch(words):
        raise InputError(f"{path} line 1 names {words!r}, not make model-timing")
    if not rows:
        raise InputError(f"{path} holds no rows")
    return rows


def flag(path, line, text, column):
    if text not in ("0", "1"):
        raise InputError(f"{path} line {line}: {column} {text!r} is not 0 or 1")
    return text == "1"


def read_edges_csv(path):
    edges = []
    for line, row in table_rows(path, EDGE_COLUMNS):
        if not row["sample"].isdigit():
            raise InputError(f"{path} line {line}: sample {row['sample']!r} is not a count")
        number = {column: datasheet.finite(path, line, row[column], column) for column in ("vddl_v", "rise_ns", "fall_ns")}
        edges.append(Edge(row["corner"], number["vddl_v"], int(row["sample"]), number["rise_ns"], number["fall_ns"]))
    return edges


def read_pulses_csv(path):
    pulses = []
    for line, row in table_rows(path, PULSE_COLUMNS):
        if row["sense"] not in SENSES:
            raise InputError(f"{path} line {line}: sense {row['sense']!r} is not high or low")
        number = {column: datasheet.finite(path, line, row[column], column) for column in ("vddl_v", "width_ns", "in_ns", "out_ns")}
        pulses.append(Pulse(row["corner"], number["vddl_v"], number["width_ns"], row["sense"], number["in_ns"], number["out_ns"],
                            flag(path, line, row["passed"], "passed"), flag(path, line, row["returned"], "returned")))
    return pulses


# report

def report(edges, pulses, revision, samples):
    early, late = window(edges)
    low, low_name, low_edge = fastest(edges)
    high, high_name, high_edge = slowest(edges)
    bounds = spreads(edges)
    lines = [f"<!-- Generated by make model-timing on commit {revision}; do not edit. -->", "# Edge window of the behavioural model", "",
             f"These runs are of the extracted block on commit {revision}, with the rated driver and load, each corner "
             f"at 27 C with its nominal run and {samples} mismatch samples. Delays are from IN at VDDL/2 to OUT at VDDH/2. "
             f"The spread is the {SIGMAS} sigma points of a log-normal fit to the samples of each edge.", "",
             f"The fastest edge run is the {low_name} at {low_edge.where}, {low:.4g} ns, and the slowest is the {high_name} at "
             f"{high_edge.where}, {high:.0f} ns. The model goes unknown {early:g} ns after an IN edge and takes IN "
             f"{late:g} ns after it.", "",
             "## Edges", "",
             "| Corner | VDDL (V) | Nominal rise (ns) | Nominal fall (ns) | Fastest run (ns) | Slowest run (ns) | Spread from (ns) | Spread to (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    points = sorted({(edge.corner, edge.vddl) for edge in edges}, key=lambda point: (CORNER_ORDER.get(point[0], 9), point[1]))
    for corner, vddl in points:
        here = [edge for edge in edges if (edge.corner, edge.vddl) == (corner, vddl)]
        nominal = next(edge for edge in here if edge.sample == 0)
        spread_from = min(bounds[corner, vddl, "rise"][0], bounds[corner, vddl, "fall"][0])
        spread_to = max(bounds[corner, vddl, "rise"][1], bounds[corner, vddl, "fall"][1])
        lines.append(f"| {corner} | {vddl:g} | {nominal.rise_ns:.4g} | {nominal.fall_ns:.4g} | "
                     f"{fastest(here)[0]:.4g} | {slowest(here)[0]:.4g} | {spread_from:.4g} | {spread_to:.4g} |")
    returned = all(pulse.returned for pulse in pulses)
    lines += ["", "## Pulses", "",
              "Each pulse is set by its width at the driver's input and measured at IN. A pulse passes when OUT crosses "
              "VDDH/2. " + ("Every pulse, passed or lost, left OUT back on its rail." if returned
                            else "Some pulses left OUT on the wrong rail, and they are marked."), "",
              "| Corner | VDDL (V) | Pulse | Widest lost at IN (ns) | Narrowest passed at IN (ns) |", "|---|---|---|---|---|"]
    for corner, vddl in sorted({(pulse.corner, pulse.vddl) for pulse in pulses},
                               key=lambda point: (CORNER_ORDER.get(point[0], 9), point[1])):
        for sense in SENSES:
            here = [pulse for pulse in pulses if (pulse.corner, pulse.vddl, pulse.sense) == (corner, vddl, sense)]
            lost = [pulse.in_ns for pulse in here if not pulse.passed]
            passed = [pulse.in_ns for pulse in here if pulse.passed]
            lost_text = f"{max(lost):.4g}" if lost else "none"
            passed_text = f"{min(passed):.4g}" if passed else "none"
            stuck = "" if all(pulse.returned for pulse in here) else " (OUT left on the wrong rail)"
            lines.append(f"| {corner} | {vddl:g} | {sense} | {lost_text} | {passed_text}{stuck} |")
    return "\n".join(lines) + "\n"


def write(folder, corners, vddls, samples, widths_ns, edges_path, pulses_path, revision):
    """Read the runs, write both tables and return the report."""
    edges = read_edges(Path(folder) / "edges", corners, vddls, samples)
    pulses = read_pulses(Path(folder) / "pulses", corners, vddls, widths_ns)
    text = report(edges, pulses, revision, samples)
    Path(edges_path).write_text(edges_csv(edges, revision))
    Path(pulses_path).write_text(pulses_csv(pulses, revision))
    return text
