"""Contention in the rival cross_coupled shifter, from the cards' all-region current model.

Its nMOS pull-down, gate at VDDL, must drag the contested node through VDDH/2 against a cross-coupled pMOS at
full gate drive before the latch can flip.
"""

from .. import cards
from ..errors import InputError
from .inverter import boundary, number, shape


def check_supplies(vddl, vddh):
    if number(vddh, "VDDH") <= 0:
        raise InputError(f"VDDH {vddh} V must be above 0 V")
    if not 0 <= number(vddl, "VDDL") <= vddh:
        raise InputError(f"VDDL {vddl} V must lie from 0 V to VDDH {vddh} V")


def contention(card, pull_down, pull_up, vddl, vddh, node):
    """Pull-down current over pull-up current, nMOS gate at `vddl`, pMOS gate at 0 V and source at `vddh`,
    both drains on `node`."""
    check_supplies(vddl, vddh)
    if not 0 <= number(node, "node voltage") <= vddh:
        raise InputError(f"node voltage {node} V must lie from 0 V to VDDH {vddh} V")
    down_length, down_finger, down_fingers = shape("nmos", pull_down)
    up_length, up_finger, up_fingers = shape("pmos", pull_up)
    sink = card.current("nmos", down_length, down_finger, vddl, node, down_fingers)
    source = card.current("pmos", up_length, up_finger, vddh, vddh - node, up_fingers)
    return sink / source


def crossing_ratio(card, pull_down, pull_up, vddl, vddh):
    return contention(card, pull_down, pull_up, vddl, vddh, vddh / 2)


def balance(card, pull_down, pull_up, vddl, vddh):
    """The node voltage at which the two currents are equal, by bisection. The ratio rises with the node
    voltage, and where the pull-up wins over the whole range the answer tends to VDDH."""
    check_supplies(vddl, vddh)
    return boundary(lambda node: contention(card, pull_down, pull_up, vddl, vddh, node) < 1, vddh)


def crossing_vddl(card, pull_down, pull_up, vddh):
    """The VDDL at which the balanced node reaches VDDH/2, by bisection on the crossing ratio."""
    if crossing_ratio(card, pull_down, pull_up, vddh, vddh) < 1:
        raise InputError(f"card {card.corner}: the pull-down never out-pulls the pull-up, even at VDDL = VDDH")
    return boundary(lambda vddl: crossing_ratio(card, pull_down, pull_up, vddl, vddh) < 1, vddh)


def weakest_corner(corners, pull_down, pull_up, vddl, vddh):
    """(corner, ratio) where the pull-down wins least, over {name: card}."""
    return cards.slowest(corners, lambda card: crossing_ratio(card, pull_down, pull_up, vddl, vddh))
