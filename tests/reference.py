"""Reference simulations of the block for the equation tests, on a netlist such as the extracted one."""

import re
from concurrent.futures import ThreadPoolExecutor

from teal_shift import crossing

from conftest import ROOT, ngspice

OPTIONS = crossing.options(ROOT / "signoff/level_shifter.toml")


def deck(case, netlist, corner, temperature=27, **params):
    """A deck of tests/cases at one corner on `netlist`, with the sign-off's simulator options."""
    text = (ROOT / "tests/cases" / case).read_text()
    title, body = text.split("\n", 1)
    settings = [title, f".lib cornerMOSlv.lib mos_{corner}", f".temp {temperature:g}", ".include sg13g2_stdcell.spice",
                f".include {netlist}", f".option {OPTIONS}"]
    for name, value in params.items():
        body, found = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", body)
        if not found:
            raise ValueError(f"{case} has no parameter {name}")
    return "\n".join(settings) + "\n" + body + ".end\n"


def transition(netlist, corner, folder, **params):
    """Delays in s and half-period energies in J of both edges."""
    return ngspice(deck("equations_transition.spice", netlist, corner, **params), folder)


def static(netlist, corner, folder, **params):
    """Block current in A in each held state."""
    return ngspice(deck("equations_static.spice", netlist, corner, **params), folder)


def converts(netlist, corner, vddl, folder):
    """Whether the convert bench passes at one VDDL: no half-period ending on the wrong rail."""
    bench = (ROOT / "build/benches/convert.spice").read_text()
    point = crossing.Point("convert", corner, 27, {"vddl": f"{vddl:.4f}"})
    return ngspice(crossing.deck(bench, netlist, point, OPTIONS), folder)["wrong_edges"] == 0


def minimum(netlist, corner, folder, low, high, steps, jobs=2):
    """The lowest VDDL in [low, high] at which the convert bench passes, by a search that tries `jobs`
    levels at once for `steps` rounds. The block must convert at `high` and fail at `low`."""
    for round_number in range(steps):
        levels = [low + (high - low) * (k + 1) / (jobs + 1) for k in range(jobs)]
        with ThreadPoolExecutor(jobs) as pool:
            passed = list(pool.map(lambda item: converts(netlist, corner, item[1], folder / f"round{round_number}-{item[0]}"),
                                   enumerate(levels)))
        for level, good in zip(levels, passed):
            if good:
                high = level
                break
            low = level
    return low, high
