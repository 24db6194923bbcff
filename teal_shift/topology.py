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
    # fall amplifier
    Device("MN4", "n", "A2", "INB", "VSS", "VSS", "fall input device"),
    Device("MN5", "n", "XF", "ENF", "A2", "VSS", "fall enable"),
    Device("MP3", "p", "XF", "XF", "VDDH", "VDDH", "fall mirror, diode side"),
    Device("MP4", "p", "VF", "XF", "VDDH", "VDDH", "fall mirror, output side"),
    Device("MN6", "n", "VF", "IN", "VSS", "VSS", "fall reset"),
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
