"""The converged reference of the equations (reports/converged.md) and how far a prediction has moved from it."""

from pathlib import Path

from teal_shift.errors import InputError

HEADING = "## Reference figures"
UNITS = {"ns": 1e-9, "fJ": 1e-15, "pA": 1e-12, "mV": 1e-3}
# the most that a prediction may move from its converged reference (review finding B13)
LARGEST_MOVE = 0.02


def read(path):
    """{(point, figure): value in s, J, A or V} from the report's table of reference figures."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"converged reference {path} does not exist; it was made by tests/converge.py on commit 47a79a3")
    lines = path.read_text().splitlines()
    if HEADING not in lines:
        raise InputError(f"converged reference {path} has no section {HEADING!r}")
    start = lines.index(HEADING) + 1
    table = []
    for line in lines[start:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(line)
    if len(table) < 3 or table[0] != "| Point | Figure | Value |":
        raise InputError(f"converged reference {path}: the reference table has no rows under its heading")
    found = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        try:
            point, figure, value = cells
            number, unit = value.split()
            found[(point, figure)] = float(number) * UNITS[unit]
        except (ValueError, KeyError):
            raise InputError(f"converged reference {path}: can't read the row {line!r}") from None
    return found


def move(predicted, reference):
    """How far a prediction lies from its reference, as a fraction of the reference, either way."""
    if not (reference > 0 and predicted > 0):
        raise InputError(f"a prediction of {predicted} and a reference of {reference} must both be positive")
    return abs(predicted / reference - 1)
