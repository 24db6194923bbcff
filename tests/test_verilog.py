"""The behavioural model passes its testbench, and the testbench catches the planted model faults."""

import shutil
import subprocess

import pytest

from conftest import ROOT

SOURCES = ("verilog/level_shifter.v", "verilog/tb_level_shifter.v")


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH; the Verilog tests need Icarus Verilog")
    return found


def verilog_copy(folder, patch=None):
    """A copy of verilog/ under `folder`, with a planted patch of tests/faults applied."""
    copy = folder / "project"
    shutil.copytree(ROOT / "verilog", copy / "verilog")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests/faults" / patch)],
                              cwd=copy, capture_output=True, text=True)
        if done.returncode:
            pytest.fail(f"{patch} does not apply: {done.stdout}{done.stderr}")
    return copy


def compile_testbench(folder):
    return subprocess.run([tool("iverilog"), "-g2005", "-o", "tb.vvp", *SOURCES], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def run_testbench(folder):
    compiled = compile_testbench(folder)
    if compiled.returncode:
        pytest.fail(f"the testbench does not compile: {compiled.stderr}")
    return subprocess.run([tool("vvp"), "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)


def failed_checks(stdout):
    return [line.rsplit("  ", 1)[1] for line in stdout.splitlines() if line.startswith("FAIL ")]


def test_model_passes(tmp_path):
    done = run_testbench(verilog_copy(tmp_path))
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[-1] == "PASS"
    assert sum(line.startswith("pass ") for line in lines) == 12
    assert not failed_checks(done.stdout)


@pytest.mark.parametrize("patch, caught", [
    ("verilog_polarity.patch", "convert: OUT on the rail that IN asks for"),
    ("verilog_hold.patch", "collapse: high block held high"),
])
def test_planted_fault(tmp_path, patch, caught):
    done = run_testbench(verilog_copy(tmp_path, patch))
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith("FAIL: ")
    assert caught in failed_checks(done.stdout)


def test_missing_model(tmp_path):
    copy = verilog_copy(tmp_path)
    (copy / "verilog/level_shifter.v").unlink()
    compiled = compile_testbench(copy)
    assert compiled.returncode != 0
    assert not (copy / "tb.vvp").exists()
