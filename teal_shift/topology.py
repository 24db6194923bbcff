"""Device tables of the blocks: every transistor with its type, terminals and role."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    role: str

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"


PINS = {
    "level_shifter": ["IN", "OUT", "VDDL", "VDDH", "VSS"],
    "cross_coupled": ["IN", "OUT", "VDDL", "VDDH", "VSS"],
}

# Inner nets labelled in the layout, for probes and faults
PROBED = {"level_shifter": ["ENR", "ENF", "Q", "QB", "VR", "VF"], "cross_coupled": ["Q", "QB"]}

LEVEL_SHIFTER = [
    # input inverter
    Device("MNI", "n", "INB", "IN", "VSS", "VSS", "input inverter"),
    Device("MPI", "p", "INB", "IN", "VDDL", "VDDL", "input inverter, in its own VDDL N-well"),
    # rise amplifier
    Device("MN1", "n", "A1", "IN", "VSS", "VSS", "rise input device"),
    Device("MN2", "n", "XR", "ENR", "A1", "VSS", "rise enable"),
    Device("MP1", "p", "XR", "XR", "VDDH", "VDDH", "rise mirror, diode side"),
    Device("MP2", "p", "VR", "XR", "VDDH", "VDDH", "rise mirror, output side"),
    Device("MN3", "n", "VR", "INB", "VSS", "VSS", "rise reset"),
    Device("MN11", "n", "VR", "VSS", "VSS", "VSS", "rise leaker, holds VR low while VDDL is absent"),
    # fall amplifier
    Device("MN4", "n", "A2", "INB", "VSS", "VSS", "fall input device"),
    Device("MN5", "n", "XF", "ENF", "A2", "VSS", "fall enable"),
    Device("MP3", "p", "XF", "XF", "VDDH", "VDDH", "fall mirror, diode side"),
    Device("MP4", "p", "VF", "XF", "VDDH", "VDDH", "fall mirror, output side"),
    Device("MN6", "n", "VF", "IN", "VSS", "VSS", "fall reset"),
    Device("MN12", "n", "VF", "VSS", "VSS", "VSS", "fall leaker, holds VF low while VDDL is absent"),
    # latch, Q side
    Device("MP5", "p", "P5", "QB", "VDDH", "VDDH", "Q pull-up"),
    Device("MP6", "p", "Q", "VF", "P5", "VDDH", "Q pull-up cut-off"),
    Device("MN7", "n", "Q", "VF", "VSS", "VSS", "Q pull-down"),
    Device("MN9", "n", "Q", "QB", "VSS", "VSS", "Q keeper"),
    # latch, QB side
    Device("MP7", "p", "P7", "Q", "VDDH", "VDDH", "QB pull-up"),
    Device("MP8", "p", "QB", "VR", "P7", "VDDH", "QB pull-up cut-off"),
    Device("MN8", "n", "QB", "VR", "VSS", "VSS", "QB pull-down"),
    Device("MN10", "n", "QB", "Q", "VSS", "VSS", "QB keeper"),
    # enable inverters
    Device("MNR", "n", "ENR", "Q", "VSS", "VSS", "enable inverter for the rise amplifier"),
    Device("MPR", "p", "ENR", "Q", "VDDH", "VDDH", "enable inverter for the rise amplifier"),
    Device("MNF", "n", "ENF", "QB", "VSS", "VSS", "enable inverter for the fall amplifier"),
    Device("MPF", "p", "ENF", "QB", "VDDH", "VDDH", "enable inverter for the fall amplifier"),
    # output inverter
    Device("MNO", "n", "OUT", "QB", "VSS", "VSS", "output inverter"),
    Device("MPO", "p", "OUT", "QB", "VDDH", "VDDH", "output inverter"),
]

# The rival: IN and INB pull QB and Q down at VDDL drive against a cross-coupled pMOS pair at full drive.
# Its input and output inverters are the core's.
SHARED = {device.name: device for device in LEVEL_SHIFTER if device.name in ("MNI", "MPI", "MNO", "MPO")}
CROSS_COUPLED = [
    SHARED["MNI"],
    SHARED["MPI"],
    Device("MN1", "n", "QB", "IN", "VSS", "VSS", "QB pull-down"),
    Device("MN2", "n", "Q", "INB", "VSS", "VSS", "Q pull-down"),
    Device("MP1", "p", "QB", "Q", "VDDH", "VDDH", "QB pull-up, cross-coupled"),
    Device("MP2", "p", "Q", "QB", "VDDH", "VDDH", "Q pull-up, cross-coupled"),
    SHARED["MNO"],
    SHARED["MPO"],
]

CELLS = {"level_shifter": LEVEL_SHIFTER, "cross_coupled": CROSS_COUPLED}

# The leakers came after the first cut, whose sizes file has none, so a sizes file may leave them out and
# the block then has no leaker.
OPTIONAL = {"MN11", "MN12"}


def present(cell, names):
    """The device table of a cell without the optional devices that `names` leaves out."""
    return [device for device in CELLS[cell] if device.name in names or device.name not in OPTIONAL]


@dataclass(frozen=True)
class Place:
    """Where teal-shift draw puts a device: its group, the origin of its symbol and whether it is mirrored.

    A mirrored device has its gate on the right and its drain and source on the left.
    """

    group: str
    x: int
    y: int
    mirror: bool = False


# Schematic placement in xschem units, y downwards, with rows 120 apart: pMOS at 0 and 120, nMOS at 120 and 240.
# A group is kept clear of its neighbours by about 120 units, room for the labels on both edges. Devices in series
# share the column of their drains and sources, so a mirrored device stands 40 units right of an unmirrored one.
PLACEMENT = {
    "level_shifter": {
        "MPI": Place("input inverter", 0, 120),
        "MNI": Place("input inverter", 0, 240),
        "MP1": Place("rise amplifier", 400, 0, mirror=True),
        "MP2": Place("rise amplifier", 560, 0),
        "MN2": Place("rise amplifier", 360, 120),
        "MN1": Place("rise amplifier", 360, 240),
        "MN3": Place("rise amplifier", 800, 240, mirror=True),
        "MN11": Place("rise amplifier", 560, 240),
        "MP3": Place("fall amplifier", 1160, 0, mirror=True),
        "MP4": Place("fall amplifier", 1320, 0),
        "MN5": Place("fall amplifier", 1120, 120),
        "MN4": Place("fall amplifier", 1120, 240),
        "MN6": Place("fall amplifier", 1560, 240, mirror=True),
        "MN12": Place("fall amplifier", 1320, 240),
        "MP5": Place("latch", 1980, 0, mirror=True),
        "MP6": Place("latch", 1940, 120),
        "MN7": Place("latch", 1940, 240),
        "MN9": Place("latch", 2180, 240, mirror=True),
        "MN10": Place("latch", 2300, 240),
        "MP7": Place("latch", 2500, 0),
        "MP8": Place("latch", 2540, 120, mirror=True),
        "MN8": Place("latch", 2540, 240, mirror=True),
        "MPR": Place("rise enable inverter", 2820, 120),
        "MNR": Place("rise enable inverter", 2820, 240),
        "MPF": Place("fall enable inverter", 3140, 120),
        "MNF": Place("fall enable inverter", 3140, 240),
        "MPO": Place("output inverter", 3460, 120),
        "MNO": Place("output inverter", 3460, 240),
    },
    "cross_coupled": {
        "MPI": Place("input inverter", 0, 120),
        "MNI": Place("input inverter", 0, 240),
        "MP1": Place("latch", 400, 120, mirror=True),
        "MN1": Place("latch", 360, 240),
        "MP2": Place("latch", 600, 120),
        "MN2": Place("latch", 640, 240, mirror=True),
        "MPO": Place("output inverter", 880, 120),
        "MNO": Place("output inverter", 880, 240),
    },
}
