import os
import shutil
import subprocess
from pathlib import Path

import pytest

from teal_shift import kit
from teal_shift.crossing import FIGURE, TROUBLE

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


def built(path):
    """A file that the Makefile writes under build/; the tests that read one run after it, as `make test` does."""
    found = ROOT / path
    if not found.is_file():
        pytest.fail(f"{path} is not built; run make {path} before pytest")
    return found


def kit_root():
    return Path(os.environ["PDK_ROOT"]) / KIT


def ngspice(deck_text, folder):
    """Run a deck in its own folder beside a copy of the kit's .spiceinit; return {name: value} of its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder, kit_root())
    (folder / "deck.spice").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": KIT}, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode or TROUBLE.search(text):
        raise RuntimeError(f"ngspice failed in {folder}:\n{text[-2000:]}")
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture
def project_copy(tmp_path):
    """The project's sources in a scratch folder, without build output."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    return copy
