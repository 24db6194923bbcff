"""The held state while VDDL is absent, from a DC solve of that state on one card.

With VDDL collapsed, IN and INB sit at 0 V and both resets lose their drive. With OUT held low the rise
amplifier is still enabled and VR must stay low. The mirror copies into VR the diode current that the input
device's leakage sets at the amplifier's leakage bias, and MP8, on with VDDH across its oxide, leaks its
gate current into VR. The off-currents of the reset MN3 and the leaker MN11 carry it away. With OUT held
high the same holds for VF, with MP4, MP6, MN6 and MN12.
"""

import math
from dataclasses import dataclass

from . import mismatch
from .block import Conditions
from .delay import FALL, RISE, leakage_bias

# An output counts as held while what leaves it at this level outweighs what flows in. VR and VF are the
# gates of the latch pull-downs MN8 and MN7, which are far from flipping the latch there.
LEVEL = 0.2
# the device on the latch side whose gate is the output, on with VDDH across its oxide
CUT_OFF = {False: "MP8", True: "MP6"}


@dataclass(frozen=True)
class Hold:
    """Currents in A into and out of the output that a held state keeps low, at LEVEL, and the standard
    deviation of the logarithm of their ratio over mismatch."""
    output: str
    mirrored: float
    gate: float
    reset: float
    leaker: float
    spread: float

    @property
    def inflow(self):
        return self.mirrored + self.gate

    @property
    def outflow(self):
        return self.reset + self.leaker

    @property
    def ratio(self):
        return self.outflow / self.inflow

    @property
    def derated(self):
        """The ratio with the mirror, the input device, the reset and the leaker all SIGMAS standard
        deviations of threshold against the hold."""
        return self.ratio * math.exp(-mismatch.SIGMAS * self.spread)


def held(block, high):
    """The hold of the state with OUT high (`high` True) or low, while VDDL is absent."""
    vddh = block.card.vddh
    path = FALL if high else RISE
    # Only VDDH sets the leakage bias, as the input device's gate is at 0 V with VDDL present or not.
    _, diode = leakage_bias(block, Conditions(vddl=vddh, vddh=vddh), path)
    found = Hold(path.output,
                 mirrored=block.current(path.mirror, vddh - diode, vddh - LEVEL),
                 gate=block.gate_current(CUT_OFF[high], vddh - LEVEL),
                 reset=block.current(path.reset, 0.0, LEVEL),
                 leaker=block.leak(path.leaker, LEVEL),
                 spread=0.0)
    copied = math.hypot(block.spread(path.diode), block.spread(path.mirror), block.spread(path.input))
    inflow = found.mirrored / found.inflow * copied
    outflow = math.hypot(found.reset * block.spread(path.reset),
                         found.leaker * (block.spread(path.leaker) if found.leaker else 0.0)) / found.outflow
    return Hold(**{**found.__dict__, "spread": math.hypot(inflow, outflow)})

