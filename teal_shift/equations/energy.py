"""Energy per transition of level_shifter: what the block and its load inverter draw from VDDH and VDDL
over the half period that follows an input edge.

The charge is summed term by term along the delay model's waves: the amplifier's diode and mirror
currents until the latch has flipped, the nets that rise from each supply, the pull-up current that the
latch's pull-down has to fight (MP7 and MP8 on a rise, MP5 and MP6 on a fall), the input, output and load
inverters' through currents, and the settled leakage over the rest of the half period.
"""

from dataclasses import dataclass

from .delay import FALL, RISE, leakage_bias, series
from .static import held


@dataclass(frozen=True)
class Energy:
    """Charges in C drawn from each supply, by term, and the energy in J."""
    amplifier: float
    switched: float
    contention: float
    through: float
    leakage: float
    low: float
    total: float


def charge(wave_times, current):
    """The integral of current(t) over the times of a wave, by the trapezoid rule."""
    total = 0.0
    previous = current(wave_times[0])
    for index in range(1, len(wave_times)):
        present = current(wave_times[index])
        total += (previous + present) / 2 * (wave_times[index] - wave_times[index - 1])
        previous = present
    return total


def edge_energy(block, conditions, edge):
    """Energy of the half period after one edge of the delay model."""
    vddh, vddl = conditions.vddh, conditions.vddl
    rising = edge.rising
    path, other = (RISE, FALL) if rising else (FALL, RISE)
    waves = edge.waves
    diode, output, out = waves[path.diode_net], waves[path.output], waves["OUT"]
    flipped = out.times[-1]

    # amplifier, until the output edge has passed and the enable turns off
    def amplifier_current(time):
        level = diode.at(time)
        return (block.current(path.diode, vddh - level, vddh - level)
                + block.current(path.mirror, vddh - level, vddh - output.at(time)))
    amplifier = charge([time for time in diode.times if time <= flipped] + [flipped], amplifier_current)

    # nets that rise from VDDH; the diode climbs back to its settled level, and the other amplifier's
    # tail charges up to its leakage bias once its enable turns on
    settled_tail, settled_diode = leakage_bias(block, conditions, other)
    latch_high, enable_high = ("Q", "ENF") if rising else ("QB", "ENR")
    switched = (block.capacitance(latch_high, vddh) * vddh + block.capacitance(enable_high, vddh) * vddh
                + block.capacitance(path.diode_net, vddh) * max(settled_diode - diode.values[-1], 0.0)
                + block.capacitance(other.tail, vddh) * settled_tail)
    load = block.capacitance("OUT", vddh) + block.rated_input(vddh) + conditions.wire
    if rising:
        switched += load * vddh
    else:
        switched += block.rated_output(vddh) * vddh

    # pull-up that the latch's pull-down fights
    if rising:
        qb, vr = waves["QB"], output
        contention = charge(qb.times, lambda time: series(block.current("MP7", vddh, vddh - qb.at(time)),
                                                          block.current("MP8", vddh - vr.at(time), vddh - qb.at(time))))
    else:
        q, vf = waves["Q"], output
        contention = charge(q.times, lambda time: series(block.current("MP5", vddh, vddh - q.at(time)),
                                                         block.current("MP6", vddh - vf.at(time), vddh - q.at(time))))

    # through currents of the output inverter and the load inverter
    qb = waves["QB"]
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
        low = block.capacitance("INB", vddl) * vddl + charge(inb.times, lambda time: block.current("MNI", in_wave.at(time), inb.at(time)))

    # leakage over the rest of the half period, in the state the edge leads to
    state = held(block, conditions, rising)
    rest = max(conditions.period / 2 - flipped, 0.0)
    leakage = state.high * rest
    low += state.low * rest

    total = vddh * (amplifier + switched + contention + through + leakage) + vddl * low
    return Energy(amplifier, switched, contention, through, leakage, low, total)


def energies(block, conditions, edges):
    """(rise, fall) Energy of the delay model's (rise, fall) edges."""
    return tuple(edge_energy(block, conditions, edge) for edge in edges)

