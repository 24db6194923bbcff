"""Static current of level_shifter in each held state: the sum of the off-currents of the devices that
bridge a supply to ground, each at its own Vds, so DIBL enters through the card.

In each state the amplifier that made the last edge is disabled and the other has its input device off.
The enabled one's diode carries the input device's leakage, which its mirror copies into the output that
its reset device holds at 0 V. The disabled one's diode carries its enable's leakage, and its mirror's
current meets the reset device's on the floating output. Right after an edge the disabled amplifier is
still settling: its diode climbs back towards VDDH from where the edge left it, and its mirror goes on
charging the floating output, so the static bench, which reads a state 15 us after its edge, sees more
than the settled state. The latch, the enable inverters and the output inverter each leak through their
off device at VDDH, and the input inverter through its off device at VDDL. The devices that are fully on
at VDDH carry gate current besides, from the supply that holds their source and drain, or from the node
that the supply holds at their gate, and so does the rated load's nMOS while OUT is high.
"""

import math
from dataclasses import dataclass

from . import delay
from .delay import FALL, RISE, leakage_bias, rising_root, series
from .waves import integrate

# devices with VDDH across their gate oxide and the channel on, with IN held high and held low
FULLY_ON = {True: ("MP5", "MP6", "MPO", "MPF", "MN10", "MNR"), False: ("MP7", "MP8", "MPR", "MN9", "MNF", "MNO")}
# the static bench holds each state for 20 us and reads the last 5 us
SETTLE = 15e-6
WINDOW = 5e-6


@dataclass(frozen=True)
class Held:
    """Current in A drawn from VDDH and from VDDL in one held state."""
    high: float
    low: float

    @property
    def total(self):
        return self.high + self.low


def disabled_charge(block, conditions, path, diode, output, settle, window):
    """Charge in C that the disabled amplifier's diode and mirror draw from VDDH over the window, from the
    diode level `diode` and the floating output level `output` that the edge left."""
    vddh = conditions.vddh
    capacitances = [block.capacitance(path.diode_net, vddh), block.capacitance(path.output, vddh)]

    def flows(values):
        level, floating = values
        into_diode = block.current(path.diode, vddh - level, vddh - level)
        into_output = block.current(path.mirror, vddh - level, vddh - floating)
        return into_diode, into_output

    def currents(time, values):
        into_diode, into_output = flows(values)
        return [into_diode - block.current(path.enable, 0.0, values[0]), into_output - block.current(path.reset, 0.0, values[1])]

    end = settle + window
    waves = integrate(capacitances, currents, [diode, output], end, name=f"{path.diode_net} settling")
    times = waves[0].times
    total = 0.0
    for index in range(1, len(times)):
        if times[index] <= settle:
            continue
        start = max(times[index - 1], settle)
        stop = min(times[index], end)
        middle = (start + stop) / 2
        into_diode, into_output = flows([waves[0].at(middle), waves[1].at(middle)])
        total += (into_diode + into_output) * (stop - start)
    return total


def enabled_leak(block, conditions, path):
    """The diode's level and current when the enable is on and the input device off."""
    tail, diode = leakage_bias(block, conditions, path)
    return diode, block.current(path.input, 0.0, tail)


def settled_disabled(block, conditions, path):
    """Current from VDDH of a disabled amplifier that has settled, and the level of its floating output."""
    vddh = conditions.vddh
    diode = rising_root(lambda level: block.current(path.enable, 0.0, level)
                         - block.current(path.diode, vddh - level, vddh - level), 0.0, vddh)
    floating = rising_root(lambda level: block.current(path.reset, 0.0, level)
                            - block.current(path.mirror, vddh - diode, vddh - level), 0.0, vddh)
    return block.current(path.enable, 0.0, diode) + block.current(path.reset, 0.0, floating), floating


def held(block, conditions, high, edge=None, settle=SETTLE, window=WINDOW):
    """The block's supply currents with IN held high (`high` True) or low. With `edge`, the delay model's
    edge into that state, they are averaged over the static bench's window after it; without, the state
    has settled."""
    vddh, vddl = conditions.vddh, conditions.vddl
    enabled, disabled = (FALL, RISE) if high else (RISE, FALL)
    enabled_diode, enabled_current = enabled_leak(block, conditions, enabled)
    amplifiers = enabled_current + block.current(enabled.mirror, vddh - enabled_diode, vddh)
    if edge is None:
        current, floating = settled_disabled(block, conditions, disabled)
        amplifiers += current
    else:
        floating = edge.left
        amplifiers += disabled_charge(block, conditions, disabled, edge.waves[disabled.diode_net].values[-1], floating,
                                      settle, window) / window
    if high:
        # Q high and QB low: MN7 and MN9 off, MP7 off in series with MP8 whose gate is the floating VR
        latch = (block.current("MN7", 0.0, vddh) + block.current("MN9", 0.0, vddh)
                 + series(block.current("MP7", 0.0, vddh), block.current("MP8", vddh - floating, vddh)))
        gates = block.current("MPR", 0.0, vddh) + block.current("MNF", 0.0, vddh) + block.current("MNO", 0.0, vddh)
        low = block.current("MPI", 0.0, vddl)
    else:
        # Q low and QB high: MN8 and MN10 off, MP5 off in series with MP6 whose gate is the floating VF
        latch = (block.current("MN8", 0.0, vddh) + block.current("MN10", 0.0, vddh)
                 + series(block.current("MP5", 0.0, vddh), block.current("MP6", vddh - floating, vddh)))
        gates = block.current("MNR", 0.0, vddh) + block.current("MPF", 0.0, vddh) + block.current("MPO", 0.0, vddh)
        low = block.current("MNI", 0.0, vddl)
    tunnelling = math.fsum(block.tunnelling(name) for name in FULLY_ON[high])
    if high:
        tunnelling += block.rated_tunnelling("nmos")
    return Held(high=amplifiers + latch + gates + tunnelling, low=low)


def static_current(block, conditions, edges=None):
    """The two states as the static bench sees them, as Held: IN low from the operating point, then IN
    high after a rising edge. `edges` are the delay model's (rise, fall) edges, taken if not given."""
    rise, _ = delay.delays(block, conditions) if edges is None else edges
    return held(block, conditions, False), held(block, conditions, True, rise)
