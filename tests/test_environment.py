"""make's own Python environment: made once from the pins, refused whole when it can't be made."""

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

from conftest import ROOT


def project(tmp_path):
    folder = tmp_path / "project"
    folder.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder / name)
    return folder


def make(folder, *arguments, **environment):
    base = {key: value for key, value in os.environ.items() if key not in ("PYTHON", "PYTHONPATH", "MAKEFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True, text=True,
                          env=base | environment, timeout=600)
    return done.returncode, done.stdout + done.stderr


def interpreter():
    """The interpreter that made the tests' environment, outside it."""
    return getattr(sys, "_base_executable", sys.executable)


def make_without(tmp_path, module):
    """make environment with an interpreter whose `module` fails to import, and the project's folder. A
    module of that name ahead of the standard library stands in for Debian's python3 without the package
    that holds it."""
    folder = project(tmp_path)
    blocker = tmp_path / "blocker"
    blocker.mkdir()
    (blocker / f"{module}.py").write_text(f"raise ImportError(\"No module named '{module}'\")\n")
    code, text = make(folder, "environment", f"PYTHON_BASE={interpreter()}", PYTHONPATH=str(blocker))
    return code, text, folder


def test_python_without_venv_support(tmp_path):
    code, text, folder = make_without(tmp_path, "ensurepip")
    assert code != 0
    assert "install python3-venv (apt-get install python3-venv)" in text
    assert not (folder / "build/venv").exists()


def test_python_without_tkinter(tmp_path):
    code, text, folder = make_without(tmp_path, "tkinter")
    assert code != 0
    assert "has no tkinter, which CACE imports" in text
    assert "install python3-tk (apt-get install python3-tk)" in text
    assert not (folder / "build/venv").exists()


def test_missing_interpreter(tmp_path):
    folder = project(tmp_path)
    code, text = make(folder, "environment", f"PYTHON_BASE={tmp_path / 'python3'}")
    assert code != 0
    assert "is missing or older than Python 3.11" in text
    assert not (folder / "build/venv").exists()


def test_package_that_cannot_be_installed(tmp_path):
    folder = project(tmp_path)
    code, text = make(folder, "environment", f"PYTHON_BASE={interpreter()}", PIP_NO_INDEX="1")
    assert code != 0
    project_table = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    packages = " ".join(project_table["dependencies"] + project_table["optional-dependencies"]["test"])
    assert f"pip could not install {packages} into build/venv" in text
    assert "check the network or pip's index" in text
    assert not (folder / "build/venv").exists()


def test_made_environment_is_kept_until_the_pins_change(tmp_path):
    folder = project(tmp_path)
    (folder / "build/venv").mkdir(parents=True)
    (folder / "build/venv/ready").write_text("numpy==2.4.6\n")
    code, _ = make(folder, "-q", "environment")
    assert code == 0
    later = time.time() + 10
    os.utime(folder / "pyproject.toml", (later, later))
    code, _ = make(folder, "-q", "environment")
    assert code == 1


def test_half_made_environment_is_made_again(tmp_path):
    folder = project(tmp_path)
    (folder / "build/venv/bin").mkdir(parents=True)
    code, text = make(folder, "-n", "environment")
    assert code == 0
    assert "rm -rf build/venv" in text
    assert "pip install" in text


def test_given_interpreter_makes_no_environment(tmp_path):
    folder = project(tmp_path)
    code, text = make(folder, "-n", "check", "PYTHON=/opt/elsewhere/python")
    assert code == 0
    assert text.strip() == "/opt/elsewhere/python -m teal_shift check spec/level_shifter.toml design/level_shifter.sizes.toml"
    code, text = make(folder, "-n", "check", PYTHON="/opt/elsewhere/python")
    assert "venv" not in text


def test_every_python_step_runs_in_the_environment(project_copy):
    folder = project_copy
    (folder / "build/venv").mkdir(parents=True)
    (folder / "build/venv/ready").write_text("numpy==2.4.6\n")
    code, text = make(folder, "-n", "build", "test", "predictions", "benchmark", "crossing")
    assert code == 0, text
    interpreters = [word for word in text.split() if re.fullmatch(r"\S*python3?", word)]
    assert len(interpreters) >= 10
    assert set(interpreters) == {str(folder / "build/venv/bin/python")}
