"""Bench decks run on a stand-in block in place of the real one."""

import re

from teal_shift.crossing import options, without_block

from conftest import ROOT, built


def deck_with_standin(bench, period="1u", **standin):
    """The built bench deck with each level_shifter replaced by the stand-in of tests/cases, a shorter period,
    and the sign-off's simulator options, under which the stand-in's delays come out to within 0.1 ns."""
    text = without_block(built(f"build/benches/{bench}.spice").read_text())
    settings = " ".join(f"{name}={value}" for name, value in standin.items())
    text = re.sub(r"(?m)^(x\w+ .* level_shifter)$", rf"\1 {settings}", text)
    text = re.sub(r"(?m)^(\.param .*)\bperiod=\S+", rf"\1period={period}", text)
    text += f".option {options(ROOT / 'signoff/level_shifter.toml')}\n"
    return text + (ROOT / "tests/cases/standin_level_shifter.spice").read_text() + ".end\n"
