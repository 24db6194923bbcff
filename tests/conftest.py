import os
import shutil
from pathlib import Path

import pytest

from teal_shift import kit
from teal_shift.crossing import FIGURE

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
    text = kit.simulate(folder, deck_text, kit_root(), str(folder))
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture
def project_copy(tmp_path):
    """The project's sources in a scratch folder, without build output."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    return copy
