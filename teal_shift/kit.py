"""Finds the process kit and the tools that a build needs, and reads the design inputs before anything runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import sizes
from .errors import InputError

# the kit this tool sizes for, and where its parts lie under PDK_ROOT
KITS = {
    "ihp-sg13g2": [
        "libs.tech/ngspice/.spiceinit",
        "libs.tech/ngspice/models/cornerMOSlv.lib",
        "libs.tech/xschem/xschemrc",
        "libs.tech/klayout/tech/sg13g2.lyt",
        "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ],
}
TOOLS = ["ngspice", "xschem", "klayout", "signoff"]
# GDS layers, as (layer, datatype), that the layout scripts draw and the layout check reads
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 0),
}
# lines of ngspice output that mean a run gave no valid result
TROUBLE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|^\s*(\w+)\s+=\s+failed")


# SPICE scale suffixes; "meg" must be tried before "m"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)


def spice_number(text):
    """A number as SPICE writes it, such as 740.00n, 1.12u or 2.516e-13; ValueError if it isn't one."""
    found = SPICE_NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise InputError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    if not Path(value).is_dir():
        raise InputError(f"PDK_ROOT {value} is not a folder")
    return Path(value)


def kit_path(name):
    if name not in KITS:
        raise InputError(f"kit {name!r} is not supported; teal-shift sizes for {', '.join(KITS)}")
    folder = root() / name
    if not folder.is_dir():
        raise InputError(f"kit {name} is not installed: {folder} does not exist")
    for part in KITS[name]:
        if not (folder / part).is_file():
            raise InputError(f"kit {name} is incomplete: {folder / part} is missing")
    return folder


def spiceinit(folder, kit_folder):
    """Copy the kit's .spiceinit beside a deck. ngspice evaluates devices on every core by default, which
    stalls when several runs share the machine, so each run is held to one thread."""
    text = (Path(kit_folder) / "libs.tech/ngspice/.spiceinit").read_text()
    (Path(folder) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def simulate(folder, deck_text, kit_folder, name):
    """Run a deck with ngspice in its own folder beside a copy of the kit's .spiceinit, keep its output in
    run.out, and return that output. A missing ngspice, an exit status or a line of TROUBLE fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, kit_folder)
    (folder / "deck.spice").write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    except FileNotFoundError:
        raise InputError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "run.out").write_text(text)
    if trouble := TROUBLE.search(text):
        line = text[text.rfind("\n", 0, trouble.start()) + 1:].split("\n", 1)[0]
        raise InputError(f"{name}: ngspice failed: {line.strip()}; see {folder}/run.out")
    if done.returncode:
        raise InputError(f"{name}: ngspice exited with {done.returncode}; see {folder}/run.out")
    return text


def read_spec(path):
    data = sizes.read_toml(path, "specification")
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise InputError(f"specification {path}: kit is missing")
    return data


def check(spec_path, sizes_path, tools=TOOLS):
    spec = read_spec(spec_path)
    kit_path(spec["kit"])
    sized = sizes.load_for(sizes_path, spec["kit"], "specification")
    for tool in tools:
        if shutil.which(tool) is None:
            raise InputError(f"the tool {tool} is not on PATH")
    return spec, sized
