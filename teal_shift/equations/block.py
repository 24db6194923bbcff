"""The block as the equations see it: its devices on one card, the rated driver and load, and the
capacitance of each net, which is the devices' capacitance from the card plus the net's wiring."""

from dataclasses import dataclass, field

from .. import cards
from ..errors import InputError
from ..topology import CELLS
from . import mismatch

SUPPLIES = {"VDDH", "VDDL", "VSS"}
# nets that hold still while the amplifiers work, so the overlaps on them see no Miller doubling
STILL = SUPPLIES | {"ENR", "ENF"}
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
    devices: dict = field(init=False)

    def __post_init__(self):
        table = CELLS.get(self.sized.cell)
        if table is None:
            raise InputError(f"no device table for cell {self.sized.cell}")
        self.devices = {}
        for device in table:
            size = self.sized.devices[device.name]
            self.devices[device.name] = Transistor(device.name, KINDS[device.kind], device.drain, device.gate,
                                                   device.source, size.l, round(size.w / size.ng, 6), size.ng)
        for kind in ("nmos", "pmos"):
            if kind not in self.rated:
                raise InputError(f"the rated cell has no {kind}")
            self.card.entry(kind, *self.rated[kind])
        for device in self.devices.values():
            self.card.entry(device.kind, device.length, device.finger)

    @property
    def temperature(self):
        return self.card.temperature

    def current(self, name, vgs, vds):
        """Drain current in A of a device of the block at |Vgs| and |Vds|; reverse Vds gives the negative."""
        device = self.devices[name]
        if vds < 0:
            return -self.current(name, vgs - vds, -vds)
        return self.card.current(device.kind, device.length, device.finger, max(vgs, -0.3), vds, device.fingers)

    def rated_current(self, kind, vgs, vds):
        if vds < 0:
            return -self.rated_current(kind, vgs - vds, -vds)
        length, finger = self.rated[kind]
        return self.card.current(kind, length, finger, max(vgs, -0.3), vds)

    def derate(self, name):
        """Mismatch derate of a device of the block, 1 unless the block carries the derate."""
        if not self.mismatch:
            return 1.0
        device = self.devices[name]
        return self.derate_of(device.kind, device.length, device.finger, device.fingers)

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

    def capacitance(self, net, swing, wiring=True):
        """Capacitance of a net in F while it swings over `swing` V, at the middle of that swing.

        Overlaps between two nets that both move count twice, as Miller capacitance, because in this block
        a gate and its drain move in opposite directions whenever both move."""
        if wiring and net not in self.wiring:
            raise InputError(f"no wiring capacitance for net {net}")
        middle = swing / 2
        total = self.wiring[net] if wiring else 0.0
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
                        total += overlap * (2 if other not in STILL and net not in STILL else 1)
            for side in ("drain", "source"):
                if side in terminals:
                    total += self.junction(device.kind, device.finger, device.fingers, middle)
                    if device.gate != net:
                        total += overlap * (2 if device.gate not in STILL and net not in STILL else 1)
        return total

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
