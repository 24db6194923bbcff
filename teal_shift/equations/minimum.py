"""Minimum VDDL: the lowest VDDL at which both edges convert within half a period, as the convert bench
judges them, and the input inverter still has a gain above one."""

from dataclasses import dataclass, replace

from .. import sizes
from ..errors import InputError
from . import delay, inverter

# bisection steps, which close a 0.5 V bracket to about 0.1 mV
STEPS = 12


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


def converts(block, conditions):
    """Conversion time in s where the block converts within half a period at this VDDL, else None."""
    if input_gain(block, conditions) <= 1:
        return None
    time = conversion_time(block, conditions)
    return time if time <= conditions.period / 2 else None


def minimum_vddl(block, conditions, low, high, steps=STEPS):
    """Bisection for the least VDDL between low and high at which the block converts. The block must
    convert at `high`; one that converts at `low` as well gives `low`."""
    if not 0 < low < high:
        raise InputError(f"the VDDL bracket {low} to {high} V is not an interval above 0 V")
    top = converts(block, replace(conditions, vddl=high))
    if top is None:
        raise InputError(f"the block does not convert at the top of the bracket, {high} V")
    bottom = converts(block, replace(conditions, vddl=low))
    if bottom is not None:
        return Minimum(low, low, bottom)
    for _ in range(steps):
        middle = (low + high) / 2
        time = converts(block, replace(conditions, vddl=middle))
        if time is None:
            low = middle
        else:
            high, top = middle, time
    return Minimum(high, low, top)
