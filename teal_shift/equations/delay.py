"""Delay of level_shifter on one edge, from IN at VDDL/2 to OUT at VDDH/2.

The edge is followed stage by stage as the architecture lays it out. The rated driver ramps IN, MNI and
MPI make INB, and the amplifier of the edge pulls its input current through the enable out of the mirror's
diode. XR and A1 (XF and A2) first swing down on that current from where the diode has climbed back to
since the last edge, the large-signal start, and MP2 (MP4) then charges VR (VF) against its reset device.
That is equations 3.1 to 3.7 of "Study on Low-Voltage CMOS Integrated Circuit Technology for IoT Edge Node
Devices", section 3.3.4, with the node capacitances of the cards and the wiring. The reset device of the
other amplifier discharges its output at the same time, the latch flips once both have gone far enough,
and the output inverter drives the rated load.
"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .waves import integrate, reaching

# where a wave counts as settled on its rail, in V
SETTLED = 0.002


@dataclass(frozen=True)
class Path:
    """The devices and nets of one edge's amplifier, and the other amplifier's output `other`, which
    `other_reset` discharges with its gate on `other_gate`. Each output also has a leaker, whose gate is
    on VSS."""
    input: str
    enable: str
    diode: str
    mirror: str
    reset: str
    output: str
    tail: str
    diode_net: str
    other: str
    other_reset: str
    other_gate: str
    leaker: str
    other_leaker: str


RISE = Path("MN1", "MN2", "MP1", "MP2", "MN3", "VR", "A1", "XR", "VF", "MN6", "IN", "MN11", "MN12")
FALL = Path("MN4", "MN5", "MP3", "MP4", "MN6", "VF", "A2", "XF", "VR", "MN3", "INB", "MN12", "MN11")


@dataclass
class Edge:
    """Times in s from IN at VDDL/2, and the waves they come from. The amplifier's time is its output at a
    quarter of VDDH, below the latch's threshold, and the reset's the other output at a tenth of VDDH.
    `left` is the level at which the edge leaves its amplifier's output. `conversion` is the time from the
    drive edge until OUT is within a tenth of VDDH of its new rail, or infinite."""
    rising: bool
    delay: float
    inb: float
    amplifier: float
    reset: float
    latch: float
    left: float
    conversion: float
    waves: dict


def series(first, second):
    """Current of two devices in series, each taken at the whole Vds, as their harmonic combination. Both
    carry the sign of that Vds."""
    if first * second <= 0:
        return 0.0
    return first * second / (first + second)


def input_wave(block, conditions, rising):
    """IN from the rated driver, from the middle of the drive edge until IN has settled."""
    vddl = conditions.vddl
    capacitance = block.capacitance("IN", vddl, {"INB", "A1", "VF"} if rising else {"INB"}) + block.rated_output(vddl)

    def current(time, values):
        level = values[0]
        up = block.rated_current("pmos", vddl if rising else 0.0, vddl - level)
        down = block.rated_current("nmos", 0.0 if rising else vddl, level)
        return [block.rated_derate("pmos") * up - down] if rising else [up - block.rated_derate("nmos") * down]

    start = 0.0 if rising else vddl
    end = vddl - SETTLED if rising else SETTLED
    return integrate([capacitance], current, [start], conditions.period, [reaching(0, end, rising)], name="IN")[0]


def inverted_wave(block, conditions, in_wave, rising):
    """INB from MNI and MPI, driven by IN."""
    vddl = conditions.vddl
    capacitance = block.capacitance("INB", vddl, {"IN"} if rising else {"IN", "A2", "VR"})

    def current(time, values):
        level, gate = values[0], in_wave.at(time)
        up = block.current("MPI", vddl - gate, vddl - level)
        down = block.current("MNI", gate, level)
        return [(up if rising else block.derate("MPI") * up) - (block.derate("MNI") * down if rising else down)]

    start = vddl if rising else 0.0
    settled = reaching(0, SETTLED if rising else vddl - SETTLED, not rising, after=in_wave.times[-1])
    return integrate([capacitance], current, [start], conditions.period, [settled], name="INB")[0]


def leakage_bias(block, conditions, path):
    """A and X of an idle amplifier: the input device off, so the diode carries its leakage only."""
    key = ("leakage bias", path, conditions)
    if key not in block.remembered:
        block.remembered[key] = idle_levels(block, conditions, path)
    return block.remembered[key]


def idle_levels(block, conditions, path):
    vddh = conditions.vddh

    def imbalance_tail(tail, diode):
        return block.current(path.input, 0.0, tail) - block.current(path.enable, vddh - tail, diode - tail, tail)

    def imbalance_diode(diode):
        tail = rising_root(lambda level: imbalance_tail(level, diode), 0.0, diode)
        return (block.current(path.enable, vddh - tail, diode - tail, tail)
                - block.current(path.diode, vddh - diode, vddh - diode)), tail

    diode = rising_root(lambda level: imbalance_diode(level)[0], 0.0, vddh)
    return imbalance_diode(diode)[1], diode


def resting_levels(block, conditions, path, diode_end):
    """A and X of the edge's amplifier at its next edge, one period after the last one left X at
    `diode_end`. For the first half period the enable is off and the diode climbs back towards VDDH on
    its own current. Then the other edge turns the enable on, A charges from X, and both go on climbing.
    The diode's current falls as it climbs, so after a period X sits well below its leakage bias."""
    vddh = conditions.vddh
    half = conditions.period / 2

    def alone(time, values):
        level = values[0]
        return [block.current(path.diode, vddh - level, vddh - level) - block.current(path.enable, 0.0, level)]

    climbed = integrate([block.capacitance(path.diode_net, vddh)], alone, [diode_end], half,
                        name=f"{path.diode_net} resting")[0].values[-1]

    def joined(time, values):
        tail, level = values
        enabled = block.current(path.enable, vddh - tail, level - tail, tail)
        return [enabled - block.current(path.input, 0.0, tail),
                block.current(path.diode, vddh - level, vddh - level) - enabled]

    waves = integrate(block.matrix([path.tail, path.diode_net], vddh), joined, [0.0, climbed], half,
                      name=f"{path.diode_net} resting")
    return waves[0].values[-1], waves[1].values[-1]


def rising_root(rising_function, low, high):
    """The root of a function that rises through zero between low and high, or the end nearer to it."""
    if rising_function(low) > 0:
        return low
    if rising_function(high) < 0:
        return high
    return brentq(rising_function, low, high, xtol=1e-12)


def amplifier_and_latch(block, conditions, path, gate_wave, reset_gate_wave, other_wave, resting=None):
    """A, X and the output of the edge's amplifier, and the latch nodes Q and QB, integrated together.

    The input device's current first discharges A and X from their leakage bias, the diode then mirrors
    it, and the mirror device charges the output against the reset device, whose gate falls at the same
    time. The output drives one side of the latch, and the other amplifier's output, `other_wave`, the
    other side. The latch is part of the same integration because near its threshold the falling latch
    node pulls the amplifier output back through their coupling, which holds the output still while the
    latch flips slowly against its pull-up."""
    vddh = conditions.vddh
    rising = path is RISE
    nets = [path.tail, path.diode_net, path.output, "Q", "QB"]
    capacitances = block.matrix(nets, vddh, {"OUT", "ENF"} if rising else {"OUT", "ENR"})
    tail, diode = leakage_bias(block, conditions, path) if resting is None else resting

    def currents(time, values):
        tail_level, diode_level, output, q, qb = values
        vr, vf = (output, other_wave.at(time)) if rising else (other_wave.at(time), output)
        pulled = block.derate(path.input) * block.current(path.input, gate_wave.at(time), tail_level)
        enabled = block.current(path.enable, vddh - tail_level, diode_level - tail_level, tail_level)
        mirrored = block.current(path.mirror, vddh - diode_level, vddh - output)
        reset = block.current(path.reset, reset_gate_wave.at(time), output) + block.leak(path.leaker, output)
        q_up = series(block.current("MP5", vddh - qb, vddh - q), block.current("MP6", vddh - vf, vddh - q))
        qb_up = series(block.current("MP7", vddh - q, vddh - qb), block.current("MP8", vddh - vr, vddh - qb))
        return [enabled - pulled, block.current(path.diode, vddh - diode_level, vddh - diode_level) - enabled,
                mirrored - reset,
                q_up - block.current("MN7", vf, q) - block.current("MN9", qb, q),
                qb_up - block.current("MN8", vr, qb) - block.current("MN10", q, qb)]

    flipped = reaching(4, 0.05 * vddh, False) if rising else reaching(4, 0.95 * vddh, True)
    start = [tail, diode, 0.0, 0.0, vddh] if rising else [tail, diode, 0.0, vddh, 0.0]
    return integrate(capacitances, currents, start, conditions.period, [flipped], name=f"{path.output} amplifier")


def reset_wave(block, conditions, path, gate_wave, start):
    """The other amplifier's output, discharged from its held level by its reset device and its leaker."""
    vddh = conditions.vddh
    capacitance = block.capacitance(path.other, vddh, {path.other_gate})

    def current(time, values):
        return [-block.derate(path.other_reset) * block.current(path.other_reset, gate_wave.at(time), values[0])
                - block.leak(path.other_leaker, values[0])]

    return integrate([capacitance], current, [start], conditions.period, [reaching(0, 0.1 * vddh, False)],
                     name=f"{path.other} reset")[0]


def output_wave(block, conditions, qb, rising):
    """OUT from the output inverter into the rated load: one sg13g2_inv_1 and the wire."""
    vddh = conditions.vddh
    capacitance = block.capacitance("OUT", vddh, {"QB"}) + block.rated_input(vddh) + conditions.wire

    def current(time, values):
        level, gate = values[0], qb.at(time)
        return [block.current("MPO", vddh - gate, vddh - level) - block.current("MNO", gate, level)]

    start = 0.0 if rising else vddh
    full = reaching(0, 0.9 * vddh, True) if rising else reaching(0, 0.1 * vddh, False)
    return integrate([capacitance], current, [start], conditions.period, [full], name="OUT")[0]


def edge(block, conditions, rising, held=None, resting=None, inputs=None):
    """One edge of the block at one corner. Where the block carries the mismatch derate, each current that
    VDDL drives in the edge's direction is derated. `held` is the level at which the other amplifier's
    output floats before the edge, which its own edge left behind; 0.8 VDDH stands in when it isn't known.
    `resting` is (A, X) of the edge's amplifier before the edge, its leakage bias when not given. `inputs`
    are the IN and INB waves of an earlier edge in the same direction, which nothing after them changes."""
    path = RISE if rising else FALL
    vddl, vddh = conditions.vddl, conditions.vddh
    if inputs is None:
        in_wave = input_wave(block, conditions, rising)
        inputs = in_wave, inverted_wave(block, conditions, in_wave, rising)
    in_wave, inb_wave = inputs
    start = in_wave.when(vddl / 2, rising)
    if start is None:
        # the rated driver never takes IN through mid-swing within the period, so nothing converts
        return Edge(rising=rising, waves={"IN": in_wave, "INB": inb_wave}, left=None, conversion=math.inf, delay=None,
                    inb=None, amplifier=None, reset=None, latch=None)
    gate_wave = in_wave if rising else inb_wave
    own_reset_gate = inb_wave if rising else in_wave
    held = 0.8 * vddh if held is None else held
    other = reset_wave(block, conditions, path, in_wave if rising else inb_wave, held)
    tail, diode, output, q, qb = amplifier_and_latch(block, conditions, path, gate_wave, own_reset_gate, other, resting)
    waves = {"IN": in_wave, "INB": inb_wave, path.tail: tail, path.diode_net: diode, path.output: output, path.other: other,
             "Q": q, "QB": qb}
    out = output_wave(block, conditions, qb, rising)
    waves["OUT"] = out
    # a time that never comes within the period is None, and the block does not convert
    times = {"delay": out.when(vddh / 2, rising), "inb": inb_wave.when(vddl / 2, not rising),
             "amplifier": output.when(vddh / 4, True), "reset": other.when(0.1 * vddh, False),
             "latch": qb.when(vddh / 2, not rising)}
    full = out.values[-1] >= 0.9 * vddh if rising else out.values[-1] <= 0.1 * vddh
    return Edge(rising=rising, waves=waves, left=output.values[-1] if times["delay"] is None else output.at(times["delay"]),
                conversion=out.times[-1] if full else math.inf,
                **{name: None if value is None else value - start for name, value in times.items()})


def delays(block, conditions):
    """(rise, fall) edges in steady toggling at the rated period. Each edge leaves its amplifier's output
    where the enable cut it off, and the other edge starts its reset from there. Each edge also leaves its
    diode low, and one period later its next edge starts from where the diode has climbed back to. The
    edges are therefore taken twice, the second time from the levels the first left."""
    rise, fall = edge(block, conditions, True), edge(block, conditions, False)
    if "OUT" not in rise.waves or "OUT" not in fall.waves:
        return rise, fall
    return tuple(edge(block, conditions, first.rising, other.left,
                      resting_levels(block, conditions, path, first.waves[path.diode_net].values[-1]),
                      (first.waves["IN"], first.waves["INB"]))
                 for first, other, path in ((rise, fall, RISE), (fall, rise, FALL)))

