"""The equations' figures at their comparison points, with the backward-Euler step voltage of
teal_shift.equations.waves halved until no figure moves by more than 0.1 %, as the reference for other
numerics (review finding B13). Each point and step runs in a process of its own, and the report goes to
standard output. Run from the project's root after make build/extracted/level_shifter.spice.
"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from teal_shift import cards  # noqa: E402
from teal_shift.equations import block, load_block, minimum, predict, waves  # noqa: E402

SIZES = ROOT / "design/level_shifter.sizes.toml"
NARROW = ROOT / "tests/cases/narrow_pair.sizes.toml"
CARDS = ROOT / "data/devices"
EXTRACTED = ROOT / "build/extracted/level_shifter.spice"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MOVE = 1e-3
# the 4 mV step of the equations, in V
COARSEST = 0.004
# the simulated minimum VDDL of the equation tests, the middle of their ngspice search at ss
SIMULATED_MINIMUM = (0.2, 0.35, 4)
FIGURES = ("delay_rise", "delay_fall", "amplifier_rise", "amplifier_fall", "energy_rise", "energy_fall", "static_low",
           "static_high")
POINTS = {"first cut, ss27, VDDL 0.4 V": ("first", "ss27", 0.4), "pair 0.15/0.13, ss27, VDDL 0.4 V": ("narrow", "ss27", 0.4),
          "first cut, tt27, VDDL 0.4 V": ("first", "tt27", 0.4)}


def narrow_netlist(folder):
    """The extracted first cut rebuilt with the narrow input pair, as the equation tests build it."""
    copy = folder / "narrow"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    shutil.copy(NARROW, copy / "design/level_shifter.sizes.toml")
    for command in (["make", "build/gds/level_shifter.gds", "build/netlist/level_shifter.spice"],
                    ["signoff", "extract", "signoff/level_shifter.toml", "level_shifter"]):
        done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        if done.returncode:
            raise SystemExit(f"{' '.join(command)} failed in {copy}: {done.stderr[-2000:]}")
    return copy / "build/extracted/level_shifter.spice"


def simulated_minimum(folder):
    import reference
    low, high = reference.minimum(EXTRACTED, "ss", folder / "minimum", *SIMULATED_MINIMUM)
    return (low + high) / 2


def at_step(step):
    waves.STEP_VOLTAGE = step
    waves.MAX_STEPS = int(20000 * 0.004 / step)


def figures_job(step, name, netlist):
    at_step(step)
    design, corner, vddl = POINTS[name]
    found = predict(str(SIZES if design == "first" else NARROW), str(CARDS), corner, str(netlist), str(KIT), vddl)
    return {(name, figure): found[figure] for figure in FIGURES}


def first_cut():
    return load_block(SIZES, cards.load(CARDS / "ss27.json"), EXTRACTED, KIT)


def conversion_job(step, vddl):
    at_step(step)
    return {(f"first cut, ss27, VDDL {vddl * 1e3:.1f} mV", "conversion"): minimum.conversion_time(first_cut(), block.Conditions(vddl=vddl))}


def minimum_job(step):
    at_step(step)
    least = minimum.minimum_vddl(first_cut(), block.Conditions(vddl=0.35), 0.15, 0.35)
    return {("first cut, ss27, bracket 0.15 V to 0.35 V", "minimum_vddl"): least.vddl}


UNITS = {"delay": (1e9, "ns"), "amplifier": (1e9, "ns"), "energy": (1e15, "fJ"), "static": (1e12, "pA"),
         "conversion": (1e9, "ns"), "minimum": (1e3, "mV")}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--halvings", type=int, default=6, help="how often the 4 mV step is halved")
    parser.add_argument("--folder", default=str(ROOT / "build/converge"))
    arguments = parser.parse_args()
    steps = [COARSEST / 2 ** k for k in range(arguments.halvings + 1)]
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {"first": EXTRACTED, "narrow": narrow_netlist(folder)}
    least = simulated_minimum(folder)
    jobs = []
    # the longest runs first, so that the pool ends together
    for step in sorted(steps):
        jobs.append((step, "minimum", minimum_job, (step,)))
        jobs.append((step, "conversion", conversion_job, (step, least)))
        for name, (design, _, _) in POINTS.items():
            jobs.append((step, name, figures_job, (step, name, netlists[design])))
    # Each finished run is kept in the folder, so that a deeper halving runs only its new steps.
    kept_path = folder / "results.json"
    kept = json.loads(kept_path.read_text()) if kept_path.is_file() else {}
    results = {step: {} for step in steps}
    with ProcessPoolExecutor(arguments.jobs) as pool:
        futures = []
        for step, job, function, items in jobs:
            name = f"{step!r} {job} {least!r}"
            if name in kept:
                results[step].update({tuple(key.split(" | ")): value for key, value in kept[name].items()})
            else:
                futures.append((step, name, pool.submit(function, *items)))
        for step, name, future in futures:
            found = future.result()
            results[step].update(found)
            kept[name] = {" | ".join(key): value for key, value in found.items()}
            kept_path.write_text(json.dumps(kept, indent=1))
    keys = list(results[steps[0]])
    judged = [key for key in keys if key[1] != "minimum_vddl"]
    moves = {}
    converged = None
    for coarse, fine in zip(steps, steps[1:]):
        moves[fine] = max(abs(results[fine][key] / results[coarse][key] - 1) for key in judged)
        if converged is None and moves[fine] <= MOVE:
            converged = fine
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    print(f"<!-- Generated by python3 tests/converge.py --jobs {arguments.jobs} --halvings {arguments.halvings} on commit {commit}; do not edit. -->")
    print("# Converged reference of the equations\n")
    print(f"The equations' figures at their comparison points on commit {commit}, integrated by backward Euler with the "
          "step voltage halved from 4 mV. The reference is the first step at which no figure moved by more than 0.1 % "
          "from the step before it. The minimum VDDL is a search that stops within 0.5 mV, so it is kept beside the "
          "others but does not judge the convergence, and the conversion time at the simulated minimum does.\n")
    if converged is None:
        print(f"No step of {steps[-1] * 1e3:g} mV or more converged.\n")
    else:
        print(f"Converged at a step of {converged * 1e3:g} mV.\n")
    reference = converged or steps[-1]
    print("## Reference figures\n")
    print(f"At a step of {reference * 1e3:g} mV.\n")
    print("| Point | Figure | Value |\n|---|---|---|")
    for point, figure in keys:
        scale, unit = UNITS[figure.split("_")[0]]
        print(f"| {point} | {figure} | {results[reference][(point, figure)] * scale:.6g} {unit} |")
    print("\n## Every step\n")
    print("| Point | Figure | " + " | ".join(f"{step * 1e3:g} mV" for step in steps) + " |")
    print("|---|---|" + "---|" * len(steps))
    for point, figure in keys:
        scale, unit = UNITS[figure.split("_")[0]]
        values = " | ".join(f"{results[step][(point, figure)] * scale:.6g}" for step in steps)
        print(f"| {point} | {figure} ({unit}) | {values} |")
    print("\n| Step | Largest move from the step before |\n|---|---|")
    for step, move in moves.items():
        print(f"| {step * 1e3:g} mV | {move * 100:.3f} % |")
    if converged is None or any(not math.isfinite(value) for values in results.values() for value in values.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
