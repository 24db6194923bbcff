"""Minimum VDDL: the lowest VDDL at which both edges convert within half a period, as the convert bench
judges them, and the input inverter still has a gain above one."""

import math
from dataclasses import dataclass, replace

from .. import sizes
from ..errors import InputError
from . import delay, inverter

# search steps, and the bracket at which the search stops, in V
STEPS = 12
TOLERANCE = 0.5e-3


@dataclass(frozen=True)
class Minimum:
    """The lowest VDDL in V found to convert, the highest found not to, and the conversion time in s at the
    lowest, from the drive edge until OUT is within a tenth of VDDH of its rail."""
    vddl: float
    fails: float
    conversion: float


def conversion_time(block, conditions):
    """The later of the two edges' conversion times in s, or infinite where an edge does not convert."""
    rise, fall = delay.delays(block, conditions)
    return max(rise.conversion, fall.conversion)


def input_gain(block, conditions):
    """Largest gain of the input inverter MNI and MPI at VDDL."""
    devices = block.devices
    pull_down = sizes.Size(devices["MNI"].finger * devices["MNI"].fingers, devices["MNI"].length, devices["MNI"].fingers)
    pull_up = sizes.Size(devices["MPI"].finger * devices["MPI"].fingers, devices["MPI"].length, devices["MPI"].fingers)
    return inverter.inverter(block.card, pull_down, pull_up, conditions.vddl).maximum_gain()


def minimum_vddl(block, conditions, low, high, steps=STEPS, tolerance=TOLERANCE):
    """The least VDDL between low and high at which the block converts. The block must convert at `high`;
    one that converts at `low` as well gives `low`.

    The log of the conversion time falls almost linearly with VDDL in weak inversion, so the search is
    regula falsi on it, with the Illinois step that halves the weight of an end that stays put. Where the
    block does not convert at all within the period, the time is infinite and the search bisects."""
    if not 0 < low < high:
        raise InputError(f"the VDDL bracket {low} to {high} V is not an interval above 0 V")
    half = conditions.period / 2

    def excess(vddl):
        at = replace(conditions, vddl=vddl)
        if input_gain(block, at) <= 1:
            return math.inf, None
        time = conversion_time(block, at)
        return (math.log(time / half) if math.isfinite(time) else math.inf), time

    top, top_time = excess(high)
    if top > 0:
        raise InputError(f"the block does not convert at the top of the bracket, {high} V")
    bottom, bottom_time = excess(low)
    if bottom <= 0:
        return Minimum(low, low, bottom_time)
    kept = None
    for _ in range(steps):
        if high - low <= tolerance:
            break
        if math.isfinite(bottom):
            middle = high - top * (high - low) / (top - bottom)
            middle = min(max(middle, low + tolerance / 2), high - tolerance / 2)
        else:
            middle = (low + high) / 2
        value, time = excess(middle)
        if value > 0:
            low, bottom = middle, value
            if kept == "low":
                top /= 2
            kept = "low"
        else:
            high, top, top_time = middle, value, time
            if kept == "high" and math.isfinite(bottom):
                bottom /= 2
            kept = "high"
    return Minimum(high, low, top_time)
