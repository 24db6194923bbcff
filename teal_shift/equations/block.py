"""The block as the equations see it: its devices on one card, the rated driver and load, and the
capacitance of each net, which is the devices' capacitance from the card plus the net's wiring."""

import math
from dataclasses import dataclass, field

from .. import cards
from ..errors import InputError
from ..topology import CELLS, present
from . import mismatch

KINDS = {"n": "nmos", "p": "pmos"}


@dataclass(frozen=True)
class Conditions:
    """Supplies in V, the toggle period in s, and the rated load's wire capacitance in F."""
    vddl: float
    vddh: float = 1.2
    period: float = 10e-6
    wire: float = 10e-15

    def __post_init__(self):
        if not 0 < self.vddl <= self.vddh:
            raise InputError(f"VDDL of {self.vddl} V must lie above 0 V and at most VDDH of {self.vddh} V")
        if self.period <= 0 or self.wire < 0:
            raise InputError("the period must be positive and the wire capacitance not negative")


def conditions(spec, vddl):
    """Rated conditions at one VDDL from the specification's [supply], [load] and [input] tables."""
    try:
        return Conditions(vddl=float(vddl), vddh=float(spec["supply"]["vddh"]),
                          period=1e-3 / float(spec["input"]["toggle_khz"]), wire=float(spec["load"]["wire_ff"]) * 1e-15)
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the specification lacks a rated condition: {error}") from None


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    length: float
    finger: float
    fingers: int = 1
    body: str = "VSS"


@dataclass
class Block:
    """One sizing of level_shifter on one card, with the wiring per net and the rated driver and load.
    `rated` holds the sg13g2_inv_1 devices as {"nmos": (length, finger), "pmos": (length, finger)}. With
    `mismatch`, the currents that VDDL drives carry the mismatch derate of the kit's matching data."""
    sized: object
    card: cards.Card
    wiring: dict
    rated: dict
    kit_folder: object = None
    mismatch: bool = False
    couplings: dict = field(default_factory=dict)
    devices: dict = field(init=False)
    models: dict = field(init=False)
    rated_models: dict = field(init=False)
    # figures that several models ask for at the same conditions, such as an amplifier's idle bias
    remembered: dict = field(init=False, default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        if self.sized.cell not in CELLS:
            raise InputError(f"no device table for cell {self.sized.cell}")
        self.devices = {}
        for device in present(self.sized.cell, self.sized.devices):
            size = self.sized.devices[device.name]
            self.devices[device.name] = Transistor(device.name, KINDS[device.kind], device.drain, device.gate,
                                                   device.source, size.l, round(size.w / size.ng, 6), size.ng, device.body)
        for kind in ("nmos", "pmos"):
            if kind not in self.rated:
                raise InputError(f"the rated cell has no {kind}")
            self.card.entry(kind, *self.rated[kind])
        self.models = {name: self.card.device(device.kind, device.length, device.finger, device.fingers)
                       for name, device in self.devices.items()}
        self.rated_models = {kind: self.card.device(kind, *self.rated[kind]) for kind in ("nmos", "pmos")}

    @property
    def temperature(self):
        return self.card.temperature

    def current(self, name, vgs, vds, vsb=0.0):
        """Drain current in A of a device of the block at |Vgs| and |Vds|, with its source `vsb` V from its
        body; a reverse Vds gives the negative, with drain and source exchanged."""
        if vds < 0:
            return -self.models[name].current(max(vgs - vds, -0.3), -vds, max(vsb + vds, 0.0))
        return self.models[name].current(max(vgs, -0.3), vds, max(vsb, 0.0))

    def leak(self, name, vds):
        """Drain current in A of a device with its gate on its source, or 0 where the block has no such
        device, as a design without leakers."""
        return self.current(name, 0.0, vds) if name in self.devices else 0.0

    def rated_current(self, kind, vgs, vds):
        if vds < 0:
            return -self.rated_models[kind].current(max(vgs - vds, -0.3), -vds)
        return self.rated_models[kind].current(max(vgs, -0.3), vds)

    def derate(self, name):
        """Mismatch derate of a device of the block, 1 unless the block carries the derate."""
        if not self.mismatch:
            return 1.0
        if ("derate", name) not in self.remembered:
            device = self.devices[name]
            self.remembered[("derate", name)] = self.derate_of(device.kind, device.length, device.finger, device.fingers)
        return self.remembered[("derate", name)]

    def spread(self, name):
        """Standard deviation over mismatch of the logarithm of a device's weak-inversion current, carried
        whether or not the block carries the derate."""
        if ("spread", name) not in self.remembered:
            device = self.devices[name]
            sigma = mismatch.sigma_vth(device.kind, device.finger * device.fingers, device.length, device.fingers,
                                       self.kit_folder)
            slope = self.card.entry(device.kind, device.length, device.finger)["n"]
            self.remembered[("spread", name)] = sigma / (slope * cards.thermal_voltage(self.temperature))
        return self.remembered[("spread", name)]

    def gate_current(self, name, vgs):
        """Gate current in A of a device of the block that is on with |Vgs| in V, source and drain together."""
        device = self.devices[name]
        return self.card.gate_current(device.kind, device.length, device.finger, vgs, device.fingers)

    def rated_gate_current(self, kind, vgs):
        return self.card.gate_current(kind, *self.rated[kind], vgs)

    def rated_derate(self, kind):
        if not self.mismatch:
            return 1.0
        return self.derate_of(kind, *self.rated[kind], 1)

    def derate_of(self, kind, length, finger, fingers):
        sigma = mismatch.sigma_vth(kind, finger * fingers, length, fingers, self.kit_folder)
        return mismatch.derate(sigma, self.card.entry(kind, length, finger)["n"], cards.thermal_voltage(self.temperature))

    def gate(self, kind, length, finger, fingers, vgs, vds):
        """Intrinsic gate capacitance and one side's overlap, in F."""
        return (self.card.gate_capacitance(kind, length, finger, vgs, vds, fingers),
                self.card.overlap_capacitance(kind, length, finger, vgs, vds, fingers))

    def junction(self, kind, finger, fingers, vds):
        area, perimeter = cards.single_finger_diffusion(finger)
        return self.card.junction_capacitance(kind, area * fingers, perimeter * fingers, vds)

    def capacitance(self, net, swing, moving=()):
        """Capacitance of a net in F while it swings over `swing` V, at the middle of that swing. An overlap
        to a net in `moving`, which moves the other way at the same time, counts twice as Miller
        capacitance."""
        if net not in self.wiring:
            raise InputError(f"no wiring capacitance for net {net}")
        middle = swing / 2
        total = self.wiring[net]
        for device in self.devices.values():
            terminals = [side for side in ("drain", "gate", "source") if getattr(device, side) == net]
            if not terminals:
                continue
            intrinsic, overlap = self.gate(device.kind, device.length, device.finger, device.fingers, middle, self.card.vddh / 2)
            if "gate" in terminals:
                total += intrinsic
                for side in ("drain", "source"):
                    other = getattr(device, side)
                    if other != net:
                        total += overlap * (2 if other in moving else 1)
            for side in ("drain", "source"):
                if side in terminals:
                    total += self.junction(device.kind, device.finger, device.fingers, middle)
                    if device.gate != net:
                        total += overlap * (2 if device.gate in moving else 1)
        return total

    def coupling(self, first, second, swing):
        """Capacitance in F between two nets: the overlaps of the devices whose gate is on one and whose
        drain or source is on the other, and the wiring between them."""
        total = self.couplings.get(frozenset((first, second)), 0.0)
        for device in self.devices.values():
            for gate, other in ((first, second), (second, first)):
                if device.gate == gate:
                    sides = sum(1 for side in (device.drain, device.source) if side == other)
                    if sides:
                        _, overlap = self.gate(device.kind, device.length, device.finger, device.fingers, swing / 2,
                                               self.card.vddh / 2)
                        total += sides * overlap
        return total

    def held_capacitance(self, net, held, swing):
        """Capacitance in F between a net and the nets in `held`, which the supplies hold still while the net
        swings over `swing` V: the intrinsic gate capacitance of each device that the net gates and whose
        body is held, the junctions of its drains and sources on the net to a held body, the overlaps to
        held terminals, and the wiring between them. Below threshold the intrinsic gate capacitance ends
        on the body, and it is taken there at every bias."""
        middle = swing / 2
        total = math.fsum(self.couplings.get(frozenset((net, other)), 0.0) for other in held if other != net)
        for device in self.devices.values():
            if net not in (device.gate, device.drain, device.source):
                continue
            intrinsic, overlap = self.gate(device.kind, device.length, device.finger, device.fingers, middle, self.card.vddh / 2)
            if device.gate == net:
                total += intrinsic if device.body in held else 0.0
                total += overlap * sum(1 for side in (device.drain, device.source) if side in held and side != net)
            for side in (device.drain, device.source):
                if side == net:
                    if device.body in held:
                        total += self.junction(device.kind, device.finger, device.fingers, middle)
                    if device.gate in held and device.gate != net:
                        total += overlap
        return total

    def matrix(self, nets, swing, moving=()):
        """Nodal capacitance matrix in F of nets that are integrated together."""
        return [[self.capacitance(net, swing, moving) if net == other else -self.coupling(net, other, swing)
                 for other in nets] for net in nets]

    def rated_input(self, swing):
        """Gate capacitance of the rated cell's input, in F, with both overlaps of each device."""
        total = 0.0
        for kind, (length, finger) in self.rated.items():
            intrinsic, overlap = self.gate(kind, length, finger, 1, swing / 2, self.card.vddh / 2)
            total += intrinsic + 3 * overlap
        return total

    def rated_output(self, swing):
        """Drain capacitance of the rated cell's output, in F."""
        total = 0.0
        for kind, (length, finger) in self.rated.items():
            _, overlap = self.gate(kind, length, finger, 1, swing / 2, swing / 2)
            total += self.junction(kind, finger, 1, swing / 2) + 2 * overlap
        return total


def rated_cell(kit_folder):
    """The rated driver and load devices as Block takes them, {"nmos": (length, finger), ...}."""
    from ..characterise import rated_devices
    return {kind: (length, finger) for kind, length, finger in rated_devices(kit_folder)}
