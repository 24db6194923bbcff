"""The power-up bench on stand-ins that wake on the wrong rail and turn at a known time."""

import pytest

from teal_shift.errors import InputError

from benches import deck_with_standin
from conftest import ngspice

UP = 1.1e-6


def powerup(tmp_path, **standin):
    return ngspice(deck_with_standin("powerup", **standin), tmp_path)


def test_awake_on_the_right_rails(tmp_path):
    assert powerup(tmp_path)["settle_ns"] == 0


# The grid after VDDH is up is 0, 10, 20, 50, 100, 200, 500, 1000, 2000 and 5000 ns, and the figure is the
# grid point after the last wrong sample.
@pytest.mark.parametrize("turn, settle", [(150e-9, 200), (1.9e-6, 2000), (2.1e-6, 5000)])
def test_settling_on_the_grid(tmp_path, turn, settle):
    assert powerup(tmp_path, invert=1, flip_at=UP + turn)["settle_ns"] == settle


@pytest.mark.parametrize("standin", [{"stuck": 1}, {"low_level": 0.5}])
def test_a_block_that_stays_wrong(tmp_path, standin):
    assert powerup(tmp_path, **standin)["settle_ns"] == 10000


def test_missing_node_fails(tmp_path):
    text = deck_with_standin("powerup").replace("FIND v(OUT_LOW) AT=1100n", "FIND v(NOWHERE) AT=1100n")
    with pytest.raises(InputError):
        ngspice(text, tmp_path)
