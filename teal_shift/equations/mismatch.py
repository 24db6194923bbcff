"""Mismatch derate of VDDL-driven currents, from the kit's matching data (review finding R5).

The kit's mismatch corners give every instance of sg13_lv_nmos and sg13_lv_pmos its own threshold shift,
drawn with a standard deviation of delvto_mm / sqrt(W L), where W is the instance's total width over all
fingers and the area is in um2. We read delvto_mm from the kit and check that its model file still applies
it in that form. A VDDL-driven current is then taken 2.5 standard deviations slow, which in weak inversion
is the factor exp(-2.5 sigma / (n VT)).
"""

import functools
import math
import re
from pathlib import Path

from .. import cards, kit
from ..errors import InputError

KIT = "ihp-sg13g2"
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MODELS = "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"
KINDS = ("nmos", "pmos")
NAMES = ("delvto", "factuo", "dw", "dl")
# standard deviations of threshold by which a VDDL-driven current is derated
SIGMAS = 2.5

# The forms coded against. A third agauss argument of 1 makes the second argument one standard deviation,
# and mm_ok = 0 on an instance turns its draw off. The threshold shift is absolute in V, the mobility factor
# relative to 1, and m l w 1e12 is the total gate area in um2.
FORMS = {
    "delvto": "agauss(0,sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
    "factuo": "agauss(1,sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
}
PARAMETER = re.compile(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)")


def kit_folder_or_default(kit_folder):
    return kit.kit_path(KIT) if kit_folder is None else Path(kit_folder)


def read_kit_file(path):
    if not path.is_file():
        raise InputError(f"kit matching data {path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"kit matching data {path} can't be read: {error}") from None


@functools.lru_cache(maxsize=8)
def matching(kit_folder):
    """{kind: {name: one-sigma value}} from the kit under `kit_folder`, after the model file's forms have
    been checked. delvto is in V um and factuo in um, each to be divided by the square root of the gate
    area in um2, and dw and dl are in m."""
    folder = Path(kit_folder)
    parameters_path = folder / PARAMETERS
    values = {name.lower(): value for name, value in PARAMETER.findall(read_kit_file(parameters_path))}
    models_path = folder / MODELS
    models = re.sub(r"\s+", "", read_kit_file(models_path)).lower()
    found = {}
    for kind in KINDS:
        found[kind] = {}
        for name in NAMES:
            parameter = f"sg13g2_lv_{kind}_{name}_mm"
            if parameter not in values:
                raise InputError(f"kit matching data {parameters_path}: {parameter} is missing")
            try:
                value = float(values[parameter])
            except ValueError:
                raise InputError(f"kit matching data {parameters_path}: {parameter} = {values[parameter]!r} "
                                 "is not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise InputError(f"kit matching data {parameters_path}: {parameter} = {value} must be above 0")
            found[kind][name] = value
        for name, form in FORMS.items():
            expected = form.format(kind=kind)
            applied = [text for text in re.findall(rf"{name}='([^']*)'", models) if f"_{kind}_{name}_mm" in text]
            if not applied:
                raise InputError(f"kit model file {models_path}: no {name} of sg13_lv_{kind} is drawn from its "
                                 "matching parameter")
            if wrong := sorted(set(applied) - {expected}):
                raise InputError(f"kit model file {models_path}: sg13_lv_{kind} draws {name} as {wrong[0]}, "
                                 f"where teal-shift reads {expected}")
    return found


def area(kind, w, l, fingers):
    """Total gate area in um2 of a device of total width `w` and length `l` in um over `fingers` fingers.
    The kit's draw uses the instance's w, which is the total, so the finger count changes nothing here
    and is only checked."""
    if kind not in KINDS:
        raise InputError(f"device type {kind!r} is not one of {', '.join(KINDS)}")
    for name, value in (("width", w), ("length", l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise InputError(f"{kind} {name} {value!r} um must be a number above 0")
    if not (isinstance(fingers, int) and fingers >= 1):
        raise InputError(f"{kind} of {w}/{l} um: fingers {fingers!r} must be a whole number of at least 1")
    return w * l


def sigma_vth(kind, w, l, fingers=1, kit_folder=None):
    """Standard deviation in V of the threshold of one device of total width `w` and length `l` in um."""
    gate_area = area(kind, w, l, fingers)
    return matching(str(kit_folder_or_default(kit_folder)))[kind]["delvto"] / math.sqrt(gate_area)


def sigma_mobility(kind, w, l, fingers=1, kit_folder=None):
    """Relative standard deviation of the mobility factor of one device.

    A weak-inversion current is proportional to mobility, so this adds to the spread of ln Id in quadrature
    with sigma_vth / (n VT). Both scale as 1 / sqrt(W L), so their ratio depends only on n and the
    temperature. The tests hold that it moves the spread of the current by under 1 % for every device of
    the cards, and the derate leaves it out.
    """
    gate_area = area(kind, w, l, fingers)
    return matching(str(kit_folder_or_default(kit_folder)))[kind]["factuo"] / math.sqrt(gate_area)


def derate(sigma, n, vt):
    """Factor on a weak-inversion current whose threshold sits SIGMAS standard deviations of `sigma` V high."""
    if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
        raise InputError(f"threshold spread {sigma!r} V must be a number of at least 0")
    for name, value in (("slope factor n", n), ("thermal voltage", vt)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise InputError(f"{name} {value!r} must be a number above 0")
    return math.exp(-SIGMAS * sigma / (n * vt))


def derated_current(card, kind, length, finger, vgs, vds, fingers=1, kit_folder=None):
    """The card's drain current in A of a device of `fingers` fingers of `finger` um, derated at the
    card's slope factor for that device and the card's temperature."""
    entry = card.entry(kind, length, finger)
    sigma = sigma_vth(kind, finger * fingers, length, fingers, kit_folder)
    factor = derate(sigma, entry["n"], cards.thermal_voltage(card.temperature))
    return card.current(kind, length, finger, vgs, vds, fingers) * factor
