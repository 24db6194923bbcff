"""Energy per transition of level_shifter: what the block and its load inverter draw from VDDH and VDDL
over the half period that follows an input edge.

The charge is summed term by term along the delay model's waves: the amplifier's diode and mirror
currents until the latch has flipped, the latch's pull-up currents over the same time (which hold the
charge of the latch node that rises and the contention while its other side is pulled down), the other
nets that rise from each supply, the input, output and load inverters' through currents, and the
settled leakage over the rest of the half period.
"""

from dataclasses import dataclass

import numpy as np

from .delay import FALL, RISE, leakage_bias, series
from .static import held


@dataclass(frozen=True)
class Energy:
    """Charges in C drawn from each supply, by term, and the energy in J. The latch's term holds its
    pull-up currents, so both the charge of the node that rises and the current that its pull-down has
    to fight."""
    amplifier: float
    latch: float
    switched: float
    through: float
    leakage: float
    low: float
    total: float


def charge(wave_times, current):
    """The integral of current(t) over the times of a wave, by the trapezoid rule."""
    return float(np.trapezoid([current(time) for time in wave_times], wave_times))


def edge_energy(block, conditions, edge):
    """Energy of the half period after one edge of the delay model."""
    vddh, vddl = conditions.vddh, conditions.vddl
    rising = edge.rising
    path, other = (RISE, FALL) if rising else (FALL, RISE)
    waves = edge.waves
    diode, output, out, q, qb = waves[path.diode_net], waves[path.output], waves["OUT"], waves["Q"], waves["QB"]
    other_output = waves[path.other]
    stage = diode.times

    # amplifier and latch, over their joint integration, which ends once the latch has flipped
    def amplifier_current(time):
        level = diode.at(time)
        return (block.current(path.diode, vddh - level, vddh - level)
                + block.current(path.mirror, vddh - level, vddh - output.at(time)))

    def latch_current(time):
        vr, vf = (output.at(time), other_output.at(time)) if rising else (other_output.at(time), output.at(time))
        q_level, qb_level = q.at(time), qb.at(time)
        return (series(block.current("MP5", vddh - qb_level, vddh - q_level), block.current("MP6", vddh - vf, vddh - q_level))
                + series(block.current("MP7", vddh - q_level, vddh - qb_level), block.current("MP8", vddh - vr, vddh - qb_level)))

    amplifier = charge(stage, amplifier_current)
    latch = charge(stage, latch_current)
    # the rising latch node finishes its swing after the integration stops
    if rising:
        latch += block.capacitance("Q", vddh) * max(vddh - q.values[-1], 0.0)
    else:
        latch += block.capacitance("QB", vddh) * max(vddh - qb.values[-1], 0.0)

    # nets that rise from VDDH: the enable, the diode back to its settled level, the other amplifier's
    # tail up to its leakage bias once its enable turns on, and OUT or the load inverter's output
    settled_tail, settled_diode = leakage_bias(block, conditions, other)
    enable = block.capacitance("ENF", vddh, {"QB"}) if rising else block.capacitance("ENR", vddh, {"Q"})
    switched = (enable * vddh + block.capacitance(path.diode_net, vddh) * max(settled_diode - diode.values[-1], 0.0)
                + block.capacitance(other.tail, vddh) * settled_tail)
    if rising:
        switched += (block.capacitance("OUT", vddh, {"QB"}) + block.rated_input(vddh) + conditions.wire) * vddh
    else:
        switched += block.rated_output(vddh) * vddh

    # through currents of the output inverter and the load inverter
    if rising:
        through = charge(out.times, lambda time: block.current("MNO", qb.at(time), out.at(time)))
    else:
        through = charge(out.times, lambda time: block.current("MPO", vddh - qb.at(time), vddh - out.at(time)))
    through += charge(out.times, lambda time: min(block.rated_current("nmos", out.at(time), vddh / 2),
                                                  block.rated_current("pmos", vddh - out.at(time), vddh / 2)))

    # the input inverter, from VDDL
    inb, in_wave = waves["INB"], waves["IN"]
    if rising:
        low = charge(inb.times, lambda time: block.current("MPI", vddl - in_wave.at(time), vddl - inb.at(time)))
    else:
        low = (block.capacitance("INB", vddl, {"IN", "A2", "VR"}) * vddl
               + charge(inb.times, lambda time: block.current("MNI", in_wave.at(time), inb.at(time))))

    # leakage over the rest of the half period, in the state the edge leads to
    state = held(block, conditions, rising)
    rest = max(conditions.period / 2 - out.times[-1], 0.0)
    leakage = state.high * rest
    low += state.low * rest

    total = vddh * (amplifier + latch + switched + through + leakage) + vddl * low
    return Energy(amplifier, latch, switched, through, leakage, low, total)


def energies(block, conditions, edges):
    """(rise, fall) Energy of the delay model's (rise, fall) edges."""
    return tuple(edge_energy(block, conditions, edge) for edge in edges)

