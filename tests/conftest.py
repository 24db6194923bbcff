import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


def built(path):
    """A file that `make build` writes; the tests that read one run after it, as `make test` does."""
    found = ROOT / path
    if not found.is_file():
        pytest.fail(f"{path} is not built; run make build before pytest")
    return found



def kit_root():
    return Path(os.environ["PDK_ROOT"]) / KIT


def ngspice(deck_text, folder):
    """Run a deck in its own folder beside a copy of the kit's .spiceinit; return {name: value} of its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "deck.spice").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": KIT}, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^(Error|ERROR)\b", text) or re.search(r"=\s+failed", text):
        raise RuntimeError(f"ngspice failed in {folder}:\n{text[-2000:]}")
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+\d.eE]+)\s*$", text)}


@pytest.fixture
def project_copy(tmp_path):
    """The project's sources in a scratch folder, without build output."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    return copy
