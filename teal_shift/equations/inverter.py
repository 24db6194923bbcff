"""Transfer curve and voltage gain of a CMOS inverter whose two devices sit in weak inversion.

Both currents are equation 4.2 of "Study on Low-Voltage CMOS Integrated Circuit Technology for IoT Edge Node
Devices", section 4.3, with I0, Vth and n from the device cards. Setting them equal gives the input voltage as
a closed function of the output voltage (equation 4.3, derived in the thesis's Appendix B), and we invert it
by bisection for the transfer curve. The gain is its derivative (4.4), which peaks at half the supply (4.5).
"""

import math
from dataclasses import dataclass

from .. import cards
from ..errors import InputError

# bisection steps, which close a 1.2 V bracket to below 1e-30 V
ITERATIONS = 100


def boundary(below, high):
    """The point in (0, high) where `below(x)` turns from true to false, by bisection."""
    low = 0.0
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if below(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{name} {value!r} is not a number")
    return float(value)


def shape(kind, size):
    """(length, finger width, fingers) of a device of sizes.Size `size`, lengths in um."""
    try:
        width, length, fingers = number(size.w, "width"), number(size.l, "length"), size.ng
    except AttributeError:
        raise InputError(f"{kind} size {size!r} needs w, l and ng") from None
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise InputError(f"{kind} of {width}/{length} um: ng {fingers!r} must be a whole number of at least 1")
    return length, width / fingers, fingers


@dataclass(frozen=True)
class Branch:
    """One device in weak inversion. The prefactor I0 is in A for the whole device, and the threshold is
    extrapolated to Vds = 0 V, so that at a drain voltage Vds it is threshold - dibl Vds."""
    prefactor: float
    threshold: float
    slope: float
    dibl: float = 0.0


def branch(card, kind, size, supply):
    """The device as equation 4.2 sees it, taken from the card at half the supply, where the inverter
    switches. The card's threshold bends with Vds towards a knee, so it is replaced here by its tangent
    there: the local DIBL and the threshold that the tangent reaches at Vds = 0."""
    length, finger, fingers = shape(kind, size)
    entry = card.entry(kind, length, finger)
    middle = supply / 2
    slope = cards.slope(entry, middle, card.vds_low, card.vddh)
    # the card scales its DIBL shift by the slope factor over n, so that it moves log current as measured
    scale = slope / entry["n"]
    threshold = entry["vth"] + scale * cards.dibl_shift(entry, middle, card.vds_low, card.vddh)
    dibl = scale * cards.dibl_slope(entry, middle, card.vds_low, card.vddh)
    return Branch(prefactor=entry["i0"] * finger / length * fingers, threshold=threshold + dibl * middle, slope=slope, dibl=dibl)


def one_minus_exp(x):
    """1 - exp(x), exact for the small |x| that an output near a rail gives."""
    return -math.expm1(x)


@dataclass(frozen=True)
class Inverter:
    pull_down: Branch
    pull_up: Branch
    supply: float
    thermal_voltage: float

    def __post_init__(self):
        if number(self.supply, "inverter supply") <= 0:
            raise InputError(f"inverter supply {self.supply} V must be above 0 V")
        if number(self.thermal_voltage, "thermal voltage") <= 0:
            raise InputError(f"thermal voltage {self.thermal_voltage} V must be above 0 V")
        for name, side in (("pull-down", self.pull_down), ("pull-up", self.pull_up)):
            if not (number(side.prefactor, f"{name} I0") > 0 and number(side.slope, f"{name} n") > 0):
                raise InputError(f"the {name} needs a positive I0 and n")
            number(side.threshold, f"{name} threshold")
            number(side.dibl, f"{name} DIBL")

    @property
    def eta(self):
        """The slope factor of the balance. The cards give the nMOS and the pMOS their own n, and the balance
        then reads Vin (1/nN + 1/nP) = ..., so the thesis's eta becomes the harmonic mean of the two. With
        equal n and no DIBL every expression below is the thesis's own."""
        return 2 / (1 / self.pull_down.slope + 1 / self.pull_up.slope)

    @property
    def drain_feedback(self):
        """dN/nN + dP/nP. Through DIBL the output moves both thresholds against the input, which acts as an
        output conductance. Without it equation 4.5 gives a maximum gain of 675 for the block's input
        inverter at ss and a supply of 0.35 V, where ngspice gives 32 (the comparison in
        tests/test_inverter_equations.py), so DIBL has to enter."""
        return self.pull_down.dibl / self.pull_down.slope + self.pull_up.dibl / self.pull_up.slope

    def check_output(self, vout):
        if not 0 < number(vout, "output voltage") < self.supply:
            raise InputError(f"output voltage {vout} V must lie strictly between 0 V and the supply {self.supply} V")

    def check_input(self, vin):
        if not 0 <= number(vin, "input voltage") <= self.supply:
            raise InputError(f"input voltage {vin} V must lie from 0 V to the supply {self.supply} V")

    # equation 4.3
    def input_voltage(self, vout):
        self.check_output(vout)
        down, up, vdd, vt = self.pull_down, self.pull_up, self.supply, self.thermal_voltage
        thresholds = ((vdd - up.threshold + up.dibl * (vdd - vout)) / up.slope
                      + (down.threshold - down.dibl * vout) / down.slope)
        currents = math.log(up.prefactor * one_minus_exp((vout - vdd) / vt)
                            / (down.prefactor * one_minus_exp(-vout / vt)))
        return self.eta / 2 * (thresholds + vt * currents)

    def output_voltage(self, vin):
        """The transfer curve. Equation 4.3 falls monotonically from +inf at Vout = 0 to -inf at Vout = VDD,
        so the bracket (0, VDD) always holds the answer."""
        self.check_input(vin)
        return boundary(lambda vout: self.input_voltage(vout) > vin, self.supply)

    def switching_point(self):
        return self.input_voltage(self.supply / 2)

    # equations 4.4 and 4.5
    def gain(self, vout):
        """dVout/dVin, negative as in equation 4.4."""
        self.check_output(vout)
        vdd, vt = self.supply, self.thermal_voltage
        rise, fall, both = math.exp((vout - vdd) / vt), math.exp(-vout / vt), math.exp(-vdd / vt)
        # output conductance of the two 1 - exp(-Vds/VT) factors
        drain_terms = (rise + fall - 2 * both) / (one_minus_exp((vout - vdd) / vt) * one_minus_exp(-vout / vt))
        return -2 / self.eta / (drain_terms + self.drain_feedback)

    def gain_at_input(self, vin):
        return self.gain(self.output_voltage(vin))

    def maximum_gain(self):
        """|dVout/dVin| at Vout = VDD/2, where equation 4.4 peaks whatever the DIBL."""
        return 2 / self.eta / (2 / math.expm1(self.supply / (2 * self.thermal_voltage)) + self.drain_feedback)


def inverter(card, pull_down, pull_up, supply):
    """The inverter of sizes.Size `pull_down` (nMOS) and `pull_up` (pMOS) on `supply` volts, at the card's
    corner and temperature."""
    supply = number(supply, "supply")
    return Inverter(branch(card, "nmos", pull_down, supply), branch(card, "pmos", pull_up, supply), supply,
                    cards.thermal_voltage(card.temperature))
