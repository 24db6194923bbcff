"""Static current of level_shifter in each held state, as the static bench reads it: the off-currents of the
devices that bridge a supply to ground, each at its own Vds, and the gate current of every device that is
on with a supply across its oxide.

The low state is read from the operating point and has settled. The high state is read 15 us after a
rising edge, when the newly enabled amplifier, the newly disabled one and the pull-up stack beside the
floating amplifier output are still moving, so those nodes are integrated from where the edge left them,
and the charge that they return to VDDH through their capacitance is taken off the conduction.
"""

import math
from dataclasses import dataclass

from . import delay
from .delay import FALL, RISE, leakage_bias, rising_root, series
from .waves import integrate

# devices with VDDH across their gate oxide and the channel on, with IN held high and held low
FULLY_ON = {True: ("MP5", "MP6", "MPO", "MPF", "MN10", "MNR"), False: ("MP7", "MP8", "MPR", "MN9", "MNF", "MNO")}
# Devices with VDDL across their gate oxide whose gate current the VDDL pin carries. With IN low, MPI holds
# INB at VDDL for the gates of MN3 and MN4 and passes its own gate current to IN. With IN high the gates
# at VDDL are on IN, and the driver carries their current.
VDDL_ON = {True: (), False: ("MPI", "MN3", "MN4")}
# nets at VDDH in each held state, IN high (True) or low, through the devices that are on
HELD = {True: ("VDDH", "Q", "ENF", "OUT"), False: ("VDDH", "QB", "ENR")}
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


def window_average(waves, flows, settle, window):
    """The mean over [settle, settle + window] of `flows`, a current of the node values, by the midpoint
    rule on the samples of `waves`, which one integration wrote on one time grid."""
    times = waves[0].times
    end = settle + window
    total = 0.0
    for index in range(1, len(times)):
        if times[index] <= settle:
            continue
        start = max(times[index - 1], settle)
        stop = min(times[index], end)
        middle = (start + stop) / 2
        total += flows([wave.at(middle) for wave in waves]) * (stop - start)
    return total / window


def supply_current(block, conditions, nets, waves, flows, settle, window, high):
    """Mean current in A from VDDH over the window into settling nodes: what `flows` draws from VDDH by
    conduction, less the displacement current that each moving node returns to VDDH through its
    capacitance to the nets that VDDH holds still. A node that rises gives charge back to VDDH, and one that
    falls draws charge from it, such as P7 through the junctions it shares with the VDDH well."""
    held = HELD[high]
    moved = math.fsum(block.held_capacitance(net, held, conditions.vddh) * (wave.at(settle + window) - wave.at(settle))
                      for net, wave in zip(nets, waves))
    return window_average(waves, flows, settle, window) - moved / window


def disabled_current(block, conditions, path, diode, output, settle, window, high):
    """Mean current in A from VDDH over the window of the amplifier that the edge has just disabled and of
    the latch's pull-up stack beside its output, from the diode level `diode` and the floating output
    level `output` that the edge left. The diode climbs back towards VDDH, the mirror goes on charging the
    floating output against its reset device and leaker, and the output is the gate of the cut-off device,
    MP8 after a rise. The node between the cut-off device and its pull-up, P7 after a rise, starts at VDDH, where the
    pull-up held it before the edge, and falls through the cut-off device into the low latch node as the
    floating output decays."""
    vddh = conditions.vddh
    up, cut, middle = ("MP7", "MP8", "P7") if path is RISE else ("MP5", "MP6", "P5")
    nets = [path.diode_net, path.output, middle]

    def flows(values):
        level, floating, node = values
        return (block.current(path.diode, vddh - level, vddh - level) + block.current(path.mirror, vddh - level, vddh - floating)
                + block.current(up, 0.0, vddh - node))

    def currents(time, values):
        level, floating, node = values
        return [block.current(path.diode, vddh - level, vddh - level) - block.current(path.enable, 0.0, level),
                block.current(path.mirror, vddh - level, vddh - floating) - block.current(path.reset, 0.0, floating)
                - block.leak(path.leaker, floating),
                block.current(up, 0.0, vddh - node) - block.current(cut, node - floating, node, vddh - node)]

    waves = integrate(block.matrix(nets, vddh), currents, [diode, output, vddh], settle + window,
                      name=f"{path.diode_net} settling")
    return supply_current(block, conditions, nets, waves, flows, settle, window, high)


def enabled_current(block, conditions, path, diode, settle, window, high):
    """Mean current in A from VDDH over the window of the amplifier that the edge has just enabled. Its
    input node starts at 0 V, where its input device held it before the edge, and its diode at `diode`, the
    level it held while disabled. The enable joins the two, and the diode charges the input node up to its
    leakage bias. The mirror copies the diode's current into the output, which the reset device holds at
    0 V."""
    vddh = conditions.vddh
    nets = [path.tail, path.diode_net]

    def flows(values):
        level = values[1]
        return block.current(path.diode, vddh - level, vddh - level) + block.current(path.mirror, vddh - level, vddh)

    def currents(time, values):
        tail, level = values
        enabled = block.current(path.enable, vddh - tail, level - tail, tail)
        return [enabled - block.current(path.input, 0.0, tail),
                block.current(path.diode, vddh - level, vddh - level) - enabled]

    waves = integrate(block.matrix(nets, vddh), currents, [0.0, diode], settle + window, name=f"{path.diode_net} enabled")
    return supply_current(block, conditions, nets, waves, flows, settle, window, high)


def enabled_leak(block, conditions, path):
    """The diode's level and current when the enable is on and the input device off."""
    tail, diode = leakage_bias(block, conditions, path)
    return diode, block.current(path.input, 0.0, tail)


def settled_disabled(block, conditions, path):
    """Current from VDDH of a disabled amplifier that has settled, and the levels of its diode and of its
    floating output. The static current asks for it several times at the same conditions, so it is solved
    once."""
    key = ("settled disabled", path, conditions)
    if key not in block.remembered:
        block.remembered[key] = settled_levels(block, conditions, path)
    return block.remembered[key]


def settled_levels(block, conditions, path):
    vddh = conditions.vddh
    diode = rising_root(lambda level: block.current(path.enable, 0.0, level)
                         - block.current(path.diode, vddh - level, vddh - level), 0.0, vddh)
    floating = rising_root(lambda level: block.current(path.reset, 0.0, level) + block.leak(path.leaker, level)
                            - block.current(path.mirror, vddh - diode, vddh - level), 0.0, vddh)
    drained = block.current(path.reset, 0.0, floating) + block.leak(path.leaker, floating)
    return block.current(path.enable, 0.0, diode) + drained, diode, floating


def held(block, conditions, high, edge=None, settle=SETTLE, window=WINDOW):
    """The block's supply currents with IN held high (`high` True) or low. With `edge`, the delay model's
    edge into that state, they are averaged over the static bench's window after it, counted from the
    edge's delay, when the enables switch; without, the state has settled."""
    vddh, vddl = conditions.vddh, conditions.vddl
    enabled, disabled = (FALL, RISE) if high else (RISE, FALL)
    if edge is None:
        enabled_diode, leak = enabled_leak(block, conditions, enabled)
        current, _, floating = settled_disabled(block, conditions, disabled)
        amplifiers = leak + block.current(enabled.mirror, vddh - enabled_diode, vddh) + current
    else:
        # before the edge the state was held long enough for the then disabled amplifier to settle
        _, before, _ = settled_disabled(block, conditions, enabled)
        after = settle - (edge.delay or 0.0)
        floating = edge.left
        amplifiers = (enabled_current(block, conditions, enabled, before, after, window, high)
                      + disabled_current(block, conditions, disabled, edge.waves[disabled.diode_net].values[-1], floating,
                                         after, window, high))
    if high:
        # Q high and QB low: MN7 and MN9 off, and after an edge the pull-up stack MP7 and MP8 settles with VR
        latch = block.current("MN7", 0.0, vddh) + block.current("MN9", 0.0, vddh)
        if edge is None:
            latch += series(block.current("MP7", 0.0, vddh), block.current("MP8", vddh - floating, vddh))
        gates = block.current("MPR", 0.0, vddh) + block.current("MNF", 0.0, vddh) + block.current("MNO", 0.0, vddh)
        low = block.current("MPI", 0.0, vddl)
    else:
        # Q low and QB high: MN8 and MN10 off, and MP5 and MP6 in series, MP6's gate the floating VF
        latch = block.current("MN8", 0.0, vddh) + block.current("MN10", 0.0, vddh)
        if edge is None:
            latch += series(block.current("MP5", 0.0, vddh), block.current("MP6", vddh - floating, vddh))
        gates = block.current("MNR", 0.0, vddh) + block.current("MPF", 0.0, vddh) + block.current("MPO", 0.0, vddh)
        low = block.current("MNI", 0.0, vddl)
    tunnelling = math.fsum(block.gate_current(name, vddh) for name in FULLY_ON[high])
    if high:
        tunnelling += block.rated_gate_current("nmos", vddh)
    low += math.fsum(block.gate_current(name, vddl) for name in VDDL_ON[high])
    return Held(high=amplifiers + latch + gates + tunnelling, low=low)


def static_current(block, conditions):
    """The two states as the static bench sees them, as Held: IN low from the operating point, then IN
    high after one rising edge. That edge starts from the low state as it has settled, with the rise
    amplifier at its leakage bias and VF floating at its settled level, rather than from steady toggling."""
    _, _, floating = settled_disabled(block, conditions, FALL)
    rise = delay.edge(block, conditions, True, held=floating)
    return held(block, conditions, False), held(block, conditions, True, rise)
