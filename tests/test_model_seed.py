# ----------------------------------------------------------------------------
# test_model_seed.py  seed of the kicked copies from the start-up run
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import ModelError
from model.reduce import seed

VDD          = 1.26
CARRIER      = 5e9
RESISTANCE   = 2.0
SWING        = 0.49
DIFFERENTIAL = 17e-3
TAIL_HALF    = 3e-3
TANK_MEAN    = 1.254


def run(stop=12e-9):
    time = np.arange(0, stop, 1e-12)
    angle = 2 * np.pi * CARRIER * time
    tank_p = TANK_MEAN + SWING * np.sin(angle)
    tank_n = TANK_MEAN - SWING * np.sin(angle)
    drop_p = RESISTANCE * (-TAIL_HALF - DIFFERENTIAL * np.cos(angle))
    drop_n = RESISTANCE * (-TAIL_HALF + DIFFERENTIAL * np.cos(angle))
    return time, angle, tank_p, tank_n, drop_p, drop_n


def test_seed_known_answer():
    time, angle, tank_p, tank_n, drop_p, drop_n = run()
    slow = {"bias": 0.66 + 0.3 * np.sin(angle + 0.5)}
    coupled = {"gate_p": ("p", 0.63 + 0.95 * SWING * np.sin(angle)),
               "gate_n": ("n", 0.64 - 0.95 * SWING * np.sin(angle))}
    # divide-by-two output, high over every other tank cycle
    divided = np.where(np.mod(angle, 4 * np.pi) < 2 * np.pi, 0.6, -0.6)
    result = seed(time, tank_p, tank_n, drop_p, drop_n, VDD, slow, coupled, {"divided": divided})

    # falling crossing: cos = -1, so the p side carries the differential current out
    assert result["seed_p_v"] == pytest.approx(VDD + RESISTANCE * (DIFFERENTIAL - TAIL_HALF), abs=1e-5)
    assert result["seed_n_v"] == pytest.approx(VDD - RESISTANCE * (DIFFERENTIAL + TAIL_HALF), abs=1e-5)

    # whole cycles, so a full-swing ripple leaves the mean alone
    assert result["hold"]["bias"] == pytest.approx(0.66, abs=2e-4)
    assert result["coupled"]["gate_p"] == pytest.approx(result["seed_p_v"] - (TANK_MEAN - 0.63), abs=2e-4)
    assert result["coupled"]["gate_n"] == pytest.approx(result["seed_n_v"] - (TANK_MEAN - 0.64), abs=2e-4)

    # one crossing's state, not a mean over crossings that alternate
    last = np.max(np.nonzero(np.diff(np.sign(tank_p - tank_n)) < 0)[0])
    assert result["latched"]["divided"] == pytest.approx(divided[last], abs=1e-9)
    assert abs(result["latched"]["divided"]) == pytest.approx(0.6)


def test_seed_that_fails():
    time, angle, tank_p, tank_n, drop_p, drop_n = run()
    with pytest.raises(ModelError, match="swapped"):
        seed(time, tank_p, tank_n, drop_n, drop_p, VDD)
    with pytest.raises(ModelError, match="swapped"):
        seed(time, tank_p, tank_n, -drop_p, -drop_n, VDD)
    with pytest.raises(ModelError, match="neither p nor n"):
        seed(time, tank_p, tank_n, drop_p, drop_n, VDD, coupled={"gate": ("q", tank_p)})
    short = time < 0.3e-9
    with pytest.raises(ModelError, match="fewer than three"):
        seed(time[short], tank_p[short], tank_n[short], drop_p[short], drop_n[short], VDD)
