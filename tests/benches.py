"""Bench decks run on a stand-in block in place of the real one, or on the extracted block at one point."""

import re

from teal_shift import crossing

from conftest import ROOT, built


def deck_with_standin(bench, period="1u", **standin):
    """The built bench deck with each level_shifter replaced by the stand-in of tests/cases, a shorter period,
    and the sign-off's simulator options, under which the stand-in's delays come out to within 0.1 ns."""
    text = crossing.without_block(built(f"build/benches/{bench}.spice").read_text())
    settings = " ".join(f"{name}={value}" for name, value in standin.items())
    text = re.sub(r"(?m)^(x\w+ .* level_shifter)$", rf"\1 {settings}", text)
    text = re.sub(r"(?m)^(\.param .*)\bperiod=\S+", rf"\1period={period}", text)
    text += f".option {crossing.options(ROOT / 'signoff/level_shifter.toml')}\n"
    return text + (ROOT / "tests/cases/standin_level_shifter.spice").read_text() + ".end\n"


def extracted_deck(bench, point, simulator_options, tran=None):
    """The built bench deck on the extracted block at the point, with its .tran line replaced by `tran` if given."""
    text = crossing.deck(built(f"build/benches/{bench}.spice").read_text(),
                         built("build/extracted/level_shifter.spice"), point, simulator_options)
    if tran:
        text, found = re.subn(r"(?m)^\.tran .*$", tran, text)
        if found != 1:
            raise AssertionError(f"the {bench} bench has {found} .tran lines, where one was expected")
    return text
