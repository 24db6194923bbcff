"""The well and tap check passes the built block and a small drawn one, and names the cause of each fault."""

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, built

CHECK = ROOT / "layout/check.py"

ACTIV, POLY, CONT, METAL1, METAL1_TEXT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (14, 0), (31, 0)


def run(*paths):
    return subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True, timeout=120)


def farthest(output):
    """The farthest-point figure under each ring and well line of the output, in um."""
    found, owner = {}, None
    for line in output.splitlines():
        header = re.match(r"\s+(ring \d+|N-well \d+):", line)
        if header:
            owner = header.group(1)
        figure = re.match(r"\s+farthest point ([\d.]+) um", line)
        if figure:
            found[owner] = float(figure.group(1))
    return found


# The small block, in um. The guard ring is 8 x 6 with sides 0.5 wide, so its hole runs from (0.5, 0.5)
# to (7.5, 5.5). From inside the hole the nearest ring edge is straight across. The nMOS active at
# (2, 2)-(4, 3) is farthest from the ring along its top edge, y = 3, which lies 5.5 - 3 = 2.5 below the top
# side and 3 - 0.5 = 2.5 above the bottom side, while the point (4, 3) is 3.5 from either end. It gives 2.500.
# The second nMOS at (5.5, 1)-(6.5, 2) is at most 5.5 - 0.5 = 2 from the left side and 7.5 - 5.5 = 2 from
# the right, and at most 2 - 0.5 = 1.5 above the bottom side, so it gives 1.500 at its corner (5.5, 2).
# The pMOS active at (1, 9)-(3, 10) has its tap up and to the right, with the tap's lower left corner at
# (4, 13). Its far corner (1, 9) lies 3 across and 4 up from there, and sqrt(3^2 + 4^2) gives 5.000.
# With the tap corner at (7.9, 16.245) the same corner gives sqrt(6.9^2 + 7.245^2) = 10.005, which fails,
# and at (7, 17) it gives sqrt(6^2 + 8^2) = 10.000, which passes.
NMOS = (2.0, 2.0, 4.0, 3.0)
SECOND_NMOS = (5.5, 1.0, 6.5, 2.0)
PMOS = (1.0, 9.0, 3.0, 10.0)
TAP = 0.5


def draw(path, ring_gap=False, ring_net="VSS", tap=(4.0, 13.0), tap_net="VDDH", well_tap=True, source_net="VDDH",
         second_nmos=False, second_first=False, gates=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fixture")

    def put(cell, layer, left, bottom, right, top_edge):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))

    def label(name, x, y):
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(name, x, y))

    # transistors, each in a subcell as the kit's PCells are
    def transistor(name, activ, select=None):
        cell = layout.create_cell(name)
        left, bottom, right, top_edge = activ
        middle = (left + right) / 2
        put(cell, ACTIV, *activ)
        if gates:
            put(cell, POLY, middle - 0.1, bottom - 0.3, middle + 0.1, top_edge + 0.3)
        if select:
            put(cell, PSD, left - 0.2, bottom - 0.2, right + 0.2, top_edge + 0.2)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    nmos = [("nmos", NMOS), ("nmos_second", SECOND_NMOS)] if second_nmos else [("nmos", NMOS)]
    for name, activ in reversed(nmos) if second_first else nmos:
        transistor(name, activ)
    transistor("pmos", PMOS, select=True)

    # guard ring
    sides = [(0, 0, 8, 0.5), (0, 0.5, 0.5, 5.5), (7.5, 0.5, 8, 5.5)]
    sides += [(0, 5.5, 4, 6), (4.005, 5.5, 8, 6)] if ring_gap else [(0, 5.5, 8, 6)]
    for side in sides:
        put(top, ACTIV, *side)
    for side in [(-0.03, -0.03, 8.03, 0.53), (-0.03, 5.47, 8.03, 6.03), (-0.03, 0.53, 0.53, 5.47), (7.47, 0.53, 8.03, 5.47)]:
        put(top, PSD, *side)
    put(top, CONT, 3.92, 0.17, 4.08, 0.33)
    put(top, METAL1, 0, 0, 8, 0.5)
    label(ring_net, 4, 0.25)

    # well, tap and source
    tap_x, tap_y = tap
    put(top, NWELL, 0, 8, max(8, tap_x + TAP + 0.5), max(14, tap_y + TAP + 0.5))
    if well_tap:
        put(top, ACTIV, tap_x, tap_y, tap_x + TAP, tap_y + TAP)
        put(top, CONT, tap_x + 0.17, tap_y + 0.17, tap_x + 0.33, tap_y + 0.33)
        put(top, METAL1, tap_x, tap_y, tap_x + TAP, tap_y + TAP)
        label(tap_net, tap_x + TAP / 2, tap_y + TAP / 2)
    put(top, CONT, 1.37, 9.42, 1.53, 9.58)
    put(top, METAL1, 1.2, 9.2, 1.7, 9.8)
    label(source_net, 1.45, 9.5)

    layout.write(str(path))
    return path


@pytest.mark.parametrize("cell", ["level_shifter", "cross_coupled"])
def test_built_block_passes(cell):
    done = run(built(f"build/gds/{cell}.gds"))
    assert done.returncode == 0, done.stdout
    assert re.findall(r"^  (ring \d+|N-well \d+):", done.stdout, re.M) == ["ring 1", "N-well 1", "N-well 2"]
    assert done.stdout.splitlines()[-1].endswith(": pass")


def test_drawn_block_passes(tmp_path):
    done = run(draw(tmp_path / "block.gds"))
    assert done.returncode == 0, done.stdout
    assert farthest(done.stdout) == {"ring 1": pytest.approx(2.5, abs=0.005), "N-well 1": pytest.approx(5.0, abs=0.005)}
    assert "the nMOS at (3.000, 2.500) um" in done.stdout
    assert "the pMOS at (2.000, 9.500) um" in done.stdout


@pytest.mark.parametrize("second_first", [False, True])
def test_larger_distance_is_the_worst(tmp_path, second_first):
    done = run(draw(tmp_path / "block.gds", second_nmos=True, second_first=second_first))
    assert done.returncode == 0, done.stdout
    assert "holds 2 nMOS active areas with 2 transistors" in done.stdout
    assert farthest(done.stdout)["ring 1"] == pytest.approx(2.5, abs=0.005)
    assert "the nMOS at (3.000, 2.500) um" in done.stdout


@pytest.mark.parametrize("tap, figure, passes", [((7.9, 16.245), 10.005, False), ((7.0, 17.0), 10.0, True)])
def test_tap_distance_limit(tmp_path, tap, figure, passes):
    done = run(draw(tmp_path / "block.gds", tap=tap))
    assert farthest(done.stdout)["N-well 1"] == pytest.approx(figure, abs=0.0005)
    assert (done.returncode == 0) == passes, done.stdout
    if not passes:
        assert "the pMOS at (2.000, 9.500) um lies 10.005 um from the nearest tap of its well, over 10 um" in done.stdout


@pytest.mark.parametrize("change, cause", [
    ({"ring_gap": True}, "the nMOS active area at (3.000, 2.500) um lies in no closed p+ ring"),
    ({"well_tap": False}, "holds no tap"),
    ({"tap_net": "VDDL"}, "N-well 1 is tied to VDDL, but its pMOS sources are on VDDH"),
    ({"ring_net": "Q"}, "ring 1 is on net Q, not VSS"),
    ({"gates": False}, "the layout holds no transistor"),
])
def test_fault_is_named(tmp_path, change, cause):
    done = run(draw(tmp_path / "block.gds", **change))
    assert done.returncode == 1
    assert cause in done.stdout
    assert ": FAIL, " in done.stdout.splitlines()[-1]


def test_missing_layout(tmp_path):
    done = run(tmp_path / "none.gds")
    assert done.returncode == 1
    assert "there is no GDS file" in done.stdout


def test_garbled_layout(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    done = run(tmp_path / "bad.gds")
    assert done.returncode == 1
    assert "is not a readable GDS file" in done.stdout


def test_one_failure_fails_the_run(tmp_path):
    done = run(draw(tmp_path / "block.gds"), tmp_path / "none.gds")
    assert done.returncode == 1
    assert done.stdout.count(": pass") == 1
