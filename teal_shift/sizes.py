"""Reads a sizes file and holds it to the device table of its cell."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError
from .topology import CELLS, present

# smallest drawn sizes of sg13_lv_nmos and sg13_lv_pmos, in um
MIN_WIDTH = 0.15
MIN_LENGTH = 0.13


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    ng: int = 1


@dataclass(frozen=True)
class Sizes:
    cell: str
    kit: str
    devices: dict


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{what} {path} can't be read: {error}") from None


def load(path):
    data = read_toml(path, "sizes file")
    cell = data.get("cell")
    if cell not in CELLS:
        raise InputError(f"sizes file {path}: cell {cell!r} is not one of {', '.join(CELLS)}")
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise InputError(f"sizes file {path}: kit is missing")
    given = data.get("device")
    if not isinstance(given, dict):
        raise InputError(f"sizes file {path}: no [device.NAME] tables")
    names = [device.name for device in present(cell, given)]
    if unknown := sorted(set(given) - {device.name for device in CELLS[cell]}):
        raise InputError(f"sizes file {path}: {', '.join(unknown)} not in the device table of {cell}")
    if missing := [name for name in names if name not in given]:
        raise InputError(f"sizes file {path}: no size for {', '.join(missing)}")
    devices = {}
    for name in names:
        entry = given[name]
        try:
            size = Size(float(entry["w"]), float(entry["l"]), int(entry.get("ng", 1)))
        except (KeyError, TypeError, ValueError):
            raise InputError(f"sizes file {path}: {name} needs numbers w and l (um), and ng a whole number") from None
        if size.ng < 1 or size.w / size.ng < MIN_WIDTH - 1e-9 or size.l < MIN_LENGTH - 1e-9:
            raise InputError(f"sizes file {path}: {name} is below the kit's {MIN_WIDTH} um finger width or {MIN_LENGTH} um length")
        devices[name] = size
    return Sizes(cell, kit, devices)


def load_for(path, kit, source):
    """A sizes file, refused unless it is for `kit`, the kit that `source` (the specification, the cards) is for."""
    sized = load(path)
    if sized.kit != kit:
        raise InputError(f"sizes file {path} is for kit {sized.kit}, the {source} for {kit}")
    return sized
