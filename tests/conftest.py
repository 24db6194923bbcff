import functools
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from teal_shift import cards, characterise, kit, sizer
from teal_shift.crossing import FIGURE

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

# The makes that the tests start in copies of the project run the tests' own interpreter, as the Makefile
# does under make test, rather than each making an environment of its own.
os.environ.setdefault("PYTHON", sys.executable)


def built(path):
    """A file that the Makefile writes under build/; the tests that read one run after it, as `make test` does."""
    found = ROOT / path
    if not found.is_file():
        pytest.fail(f"{path} is not built; run make {path} before pytest")
    return found


# The equations are held against ngspice on the hand-sized first cut, where their bands and the converged
# reference were set, whatever the sizer makes of design/level_shifter.sizes.toml.
FIRST_CUT = ROOT / "tests/cases/first_cut.sizes.toml"


def laid_out(sizes_path, folder, patch=None):
    """A copy of the project in `folder` with `sizes_path` as the core's sizes, or with a planted patch of
    tests/faults applied, laid out, netlisted and extracted as the sizer's layout rounds do. Returns the
    copy's root."""
    copy = sizer.copy_project(Path(folder) / "project")
    if sizes_path is not None:
        shutil.copy(sizes_path, copy / "design/level_shifter.sizes.toml")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests/faults" / patch)],
                              cwd=copy, capture_output=True, text=True)
        if done.returncode:
            pytest.fail(f"{patch} does not apply: {done.stdout}{done.stderr}")
    sizer.extract_copy(copy)
    return copy


def run_teal_shift(folder, *arguments, environment=None):
    """`python -m teal_shift ...` in a copy of the project, on the copy's own package."""
    return subprocess.run([sys.executable, "-m", "teal_shift", *arguments], cwd=folder, capture_output=True, text=True,
                          env=(environment or os.environ) | {"PYTHONPATH": str(folder)}, timeout=1800)


@functools.cache
def first_cut_copy():
    return laid_out(FIRST_CUT, tempfile.mkdtemp(prefix="teal-shift-first-cut-"))


def first_cut_built(path):
    """A file that the Makefile writes under build/, in the laid-out copy of the first cut."""
    return first_cut_copy() / path


def kit_root():
    return Path(os.environ["PDK_ROOT"]) / KIT


def ngspice(deck_text, folder):
    """Run a deck in its own folder beside a copy of the kit's .spiceinit; return {name: value} of its printed figures."""
    text = kit.simulate(folder, deck_text, kit_root(), str(folder))
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def falling_crossing(xs, ys, level):
    """The x at which the falling curve ys first passes `level`, interpolated between samples."""
    k = next(k for k in range(1, len(ys)) if ys[k] < level)
    share = (ys[k - 1] - level) / (ys[k - 1] - ys[k])
    return xs[k - 1] + share * (xs[k] - xs[k - 1]), k, share


def nearest_samples(xs, ys, levels):
    """The (x, y) sample whose y is nearest each of `levels`."""
    return [(xs[j], ys[j]) for j in (min(range(len(ys)), key=lambda j: abs(ys[j] - level)) for level in levels)]


# a made-up device for the fits
TRUTH = {"vth": 0.38, "n": 1.35, "n_low": 1.37, "i0": 1.3e-7, "dibl": 0.04, "knee": 0.9, "dibl_body": 0.015, "body": 0.22,
         "surface": 0.8, "depletion": 0.15, "ispec": 7e-7, "mobility": 0.4, "saturation": 0.3}


def made_up_sweeps(truth, squares):
    """Every sweep of the deck drawn from the model, and PSP's figures as the channel alone, without leakage."""
    gate = [characterise.START + i * characterise.STEP for i in range(151)]
    currents = {(vds, vsb): [squares * cards.channel_current(truth, vgs, vds, 27, characterise.VDDH, characterise.VDS_LOW, vsb)
                             for vgs in gate] for vds, vsb in characterise.SWEEPS}
    return gate, currents, {bias: {"ids": current, "ijd": [0.0] * len(gate)} for bias, current in currents.items()}


@pytest.fixture
def project_copy(tmp_path):
    """The project's sources in a scratch folder, without build output."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    return copy


def patched_package(patch, folder):
    """A copy of the teal_shift package under `folder` with one planted bug of tests/faults applied."""
    copy = Path(folder) / Path(patch).stem
    shutil.copytree(ROOT / "teal_shift", copy / "teal_shift", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests/faults" / patch)],
                          cwd=copy, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"{patch} does not apply to teal_shift: {done.stdout}{done.stderr}")
    return copy


def run_patched(patch, folder, code):
    """Run Python `code`, which prints one JSON value, against the patched copy of the package; return the value.
    The code runs in the copy's folder, where Python finds the patched package first, so it names files by
    absolute paths."""
    copy = patched_package(patch, folder)
    done = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(copy)})
    if done.returncode:
        pytest.fail(f"the prediction with {patch} failed: {done.stderr}")
    return json.loads(done.stdout)


# rows of reports/predictions.md, which the equation tests fill and the session writes to build/
PREDICTIONS = []


@pytest.fixture(scope="session")
def predictions():
    """Add a row (kind, point, predicted, simulated, unit, agreement) to the predictions report."""
    def add(kind, point, predicted, simulated, unit, agreement):
        PREDICTIONS.append((kind, point, predicted, simulated, unit, agreement))
    return add


# rows of the comparison with the converged reference, which make predictions adds to the report
MOVES = []
SCALES = {"delay": (1e9, "ns"), "amplifier": (1e9, "ns"), "energy": (1e15, "fJ"), "static": (1e12, "pA"),
          "conversion": (1e9, "ns"), "minimum": (1e3, "mV")}


@pytest.fixture(scope="session")
def moves():
    """Add a row (point, figure, predicted, reference) in s, J, A or V to the comparison with the converged reference."""
    def add(point, figure, predicted, reference):
        MOVES.append((point, figure, predicted, reference))
    return add


def pytest_sessionfinish(session, exitstatus):
    (ROOT / "build").mkdir(exist_ok=True)
    if PREDICTIONS:
        lines = ["| Prediction | Point | Predicted | Simulated | Agreement |", "|---|---|---|---|---|"]
        for kind, point, predicted, simulated, unit, agreement in PREDICTIONS:
            lines.append(f"| {kind} | {point} | {predicted:.4g} {unit} | {simulated:.4g} {unit} | {agreement} |")
        (ROOT / "build/predictions.md").write_text("\n".join(lines) + "\n")
    if MOVES:
        lines = ["| Point | Figure | Predicted | Converged | Move |", "|---|---|---|---|---|"]
        for point, figure, predicted, reference in MOVES:
            scale, unit = SCALES[figure.split("_")[0]]
            lines.append(f"| {point} | {figure} | {predicted * scale:.5g} {unit} | {reference * scale:.5g} {unit} | "
                         f"{(predicted / reference - 1) * 100:+.2f} % |")
        (ROOT / "build/converged_moves.md").write_text("\n".join(lines) + "\n")
