"""A build stops at once, naming the cause, when the kit, a tool or an input file is wrong."""

import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from teal_shift import cards, equations, kit, sizes
from teal_shift.errors import InputError

from conftest import ROOT, kit_root, run_teal_shift


def make_check(folder, **environment):
    done = subprocess.run(["make", "--no-print-directory", "check"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | environment, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_good_inputs_pass(project_copy):
    code, text = make_check(project_copy)
    assert code == 0, text


def test_make_checks_before_building():
    done = subprocess.run(["make", "-n", "--no-print-directory", "all"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert "teal_shift check" in done.stdout.splitlines()[0]


def test_pdk_root_unset(project_copy):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run(["make", "check"], cwd=project_copy, capture_output=True, text=True, env=environment, timeout=120)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


def test_kit_not_installed(project_copy, tmp_path):
    code, text = make_check(project_copy, PDK_ROOT=str(tmp_path))
    assert code != 0
    assert "kit ihp-sg13g2 is not installed" in text


def test_unknown_kit_name(project_copy):
    spec = project_copy / "spec/level_shifter.toml"
    spec.write_text(spec.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    code, text = make_check(project_copy)
    assert code != 0
    assert "kit 'nokit' is not supported" in text


def test_missing_tool(project_copy, tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ["make", "ngspice", "klayout", "signoff"]:
        (tools / tool).symlink_to(shutil.which(tool))
    # A link to a virtual environment's python3 outside the environment loses its packages, so python3 is
    # a script that runs the interpreter of the tests.
    (tools / "python3").write_text(f'#!/bin/sh\nexec "{sys.executable}" "$@"\n')
    (tools / "python3").chmod(0o755)
    code, text = make_check(project_copy, PATH=str(tools))
    assert code != 0
    assert "the tool xschem is not on PATH" in text


def test_garbled_sizes(project_copy):
    (project_copy / "design/level_shifter.sizes.toml").write_text("[device.MN1\nw = 0.15\n")
    code, text = make_check(project_copy)
    assert code != 0
    assert "sizes file design/level_shifter.sizes.toml can't be read" in text


def test_missing_sizes(project_copy):
    (project_copy / "design/level_shifter.sizes.toml").unlink()
    code, text = make_check(project_copy)
    assert code != 0
    assert "sizes file design/level_shifter.sizes.toml does not exist" in text


def test_garbled_spec(project_copy):
    (project_copy / "spec/level_shifter.toml").write_bytes(b"kit = \"ihp-sg13g2\n\xff")
    code, text = make_check(project_copy)
    assert code != 0
    assert "specification spec/level_shifter.toml can't be read" in text


def sized_mn9(path, width, length):
    return re.sub(r"\[device\.MN9\]\nw = \S+\nl = \S+\n", f"[device.MN9]\nw = {width}\nl = {length}\n", path.read_text())


def test_device_without_size(project_copy):
    path = project_copy / "design/level_shifter.sizes.toml"
    path.write_text(re.sub(r"\[device\.MN8\]\nw = \S+\nl = \S+\n", "", path.read_text()))
    with pytest.raises(InputError, match="no size for MN8"):
        sizes.load(path)


def test_finger_below_minimum_width(project_copy):
    path = project_copy / "design/level_shifter.sizes.toml"
    path.write_text(sized_mn9(path, 0.14, 0.13))
    with pytest.raises(InputError, match="MN9 is below"):
        sizes.load(path)


def test_length_below_minimum(project_copy):
    path = project_copy / "design/level_shifter.sizes.toml"
    path.write_text(sized_mn9(path, 0.15, 0.12))
    with pytest.raises(InputError, match="MN9 is below"):
        sizes.load(path)


def test_minimum_width_and_length_are_accepted(project_copy):
    path = project_copy / "design/level_shifter.sizes.toml"
    path.write_text(sized_mn9(path, 0.15, 0.13))
    loaded = sizes.load(path)
    assert (loaded.devices["MN9"].w, loaded.devices["MN9"].l) == (0.15, 0.13)


def test_sizes_for_another_kit(project_copy):
    path = project_copy / "design/level_shifter.sizes.toml"
    path.write_text(path.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(InputError, match="is for kit nokit"):
        kit.check(project_copy / "spec/level_shifter.toml", path, tools=[])


@pytest.mark.parametrize("text, value", [("740.00n", 740e-9), ("1.12u", 1.12e-6), ("2.516e-13", 2.516e-13), ("55.5f", 55.5e-15),
                                         (".5p", 0.5e-12), ("8.2e-19", 8.2e-19), ("3meg", 3e6), ("1M", 1e-3), ("-2", -2.0)])
def test_spice_numbers(text, value):
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1.2x", "1..2", "nan", "1e"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        kit.spice_number(text)


# every reader of a sizes file refuses one for another kit

def nokit_sizes(project_copy):
    path = project_copy / "design/level_shifter.sizes.toml"
    path.write_text(path.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    return path


def test_predict_refuses_sizes_for_another_kit(project_copy):
    nokit_sizes(project_copy)
    done = run_teal_shift(project_copy, "predict", "design/level_shifter.sizes.toml")
    assert done.returncode == 2
    assert "sizes file design/level_shifter.sizes.toml is for kit nokit, the specification for ihp-sg13g2" in done.stderr
    assert done.stdout == ""


def test_draw_refuses_sizes_for_another_kit(project_copy):
    nokit_sizes(project_copy)
    before = {path.name: path.read_text() for path in (project_copy / "xschem").iterdir()}
    done = run_teal_shift(project_copy, "draw", "design/level_shifter.sizes.toml", "--out", "xschem")
    assert done.returncode == 2
    assert "is for kit nokit, the schematic symbols for ihp-sg13g2" in done.stderr
    assert {path.name: path.read_text() for path in (project_copy / "xschem").iterdir()} == before


def test_layout_refuses_sizes_for_another_kit(project_copy):
    nokit_sizes(project_copy)
    gds = project_copy / "out.gds"
    done = subprocess.run(["klayout", "-zz", "-r", "layout/level_shifter.py", "-rd", "sizes=design/level_shifter.sizes.toml",
                           "-rd", f"gds={gds}"], cwd=project_copy, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"KLAYOUT_PATH": str(kit_root() / "libs.tech/klayout"), "TMPDIR": str(project_copy)})
    assert done.returncode != 0
    assert "is for kit nokit, the PCells for ihp-sg13g2" in done.stdout + done.stderr
    assert not gds.exists()


def test_equations_refuse_cards_of_another_kit(tmp_path):
    card = json.loads((ROOT / "data/devices/tt27.json").read_text())
    card["kit"] = "nokit"
    (tmp_path / "tt27.json").write_text(json.dumps(card))
    with pytest.raises(InputError, match="is for kit ihp-sg13g2, the cards for nokit"):
        equations.load_block(ROOT / "design/level_shifter.sizes.toml", cards.load(tmp_path / "tt27.json"),
                             tmp_path / "never_read.spice", kit_root())


def test_card_without_kit_is_garbled(tmp_path):
    card = json.loads((ROOT / "data/devices/tt27.json").read_text())
    del card["kit"]
    (tmp_path / "tt27.json").write_text(json.dumps(card))
    with pytest.raises(InputError, match="garbled: 'kit'"):
        cards.load(tmp_path / "tt27.json")
