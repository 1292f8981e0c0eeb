# ----------------------------------------------------------------------------
# test_measure_settle.py  known answers for the settling measurement
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.__main__ import main
from measure.settle import settle
from measure.waveform import MeasureError

PERIOD = 100e-12
STEP   = 20e-9
TAU    = 3e-9


def detected(time, initial, final, ripple=2e-3):
    """First-order step from initial to final at STEP, with carrier ripple."""
    level = np.where(time < STEP, initial,
                     final + (initial - final) * np.exp(-(time - STEP) / TAU))
    return level + ripple * np.sin(2 * math.pi * time / PERIOD)


def write(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time v(out)\n")
        for moment, level in zip(time, value):
            handle.write(f" {moment:.12e} {level:.12e}\n")


@pytest.mark.parametrize("initial, final", [(0.30, 0.40), (0.40, 0.30), (0.30, 0.34)])
def test_exponential_both_directions(initial, final):
    time = np.linspace(0, 80e-9, 80001)
    low, high, duration = settle(time, detected(time, initial, final), STEP, PERIOD,
                                 tolerance=1e-3)
    assert low == pytest.approx(initial, abs=2e-4)
    assert high == pytest.approx(final, abs=2e-4)
    expected = TAU * math.log(abs(final - initial) / 1e-3)
    assert duration == pytest.approx(expected, abs=0.1e-9)


def test_fraction_of_step():
    time = np.linspace(0, 80e-9, 80001)
    _, _, duration = settle(time, detected(time, 0.2, 0.3), STEP, PERIOD, fraction=0.05)
    assert duration == pytest.approx(TAU * math.log(20), abs=0.1e-9)


def test_slower_step_reads_longer():
    time = np.linspace(0, 80e-9, 80001)
    fast = settle(time, detected(time, 0.2, 0.3), STEP, PERIOD, tolerance=1e-3)[2]
    slow_value = np.where(time < STEP, 0.2, 0.3 - 0.1 * np.exp(-(time - STEP) / (2 * TAU)))
    slow = settle(time, slow_value, STEP, PERIOD, tolerance=1e-3)[2]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_end_bounds_the_final_level():
    time = np.linspace(0, 80e-9, 80001)
    value = detected(time, 0.2, 0.3)
    value = np.where(time > 60e-9, 0.1, value)
    low, high, duration = settle(time, value, STEP, PERIOD, tolerance=1e-3, end=58e-9)
    assert high == pytest.approx(0.3, abs=2e-4)
    assert duration == pytest.approx(TAU * math.log(100), abs=0.1e-9)


def test_end_beyond_run_fails():
    time = np.linspace(0, 80e-9, 8001)
    with pytest.raises(MeasureError):
        settle(time, detected(time, 0.2, 0.3), STEP, PERIOD, tolerance=1e-3, end=90e-9)


def test_unsettled_run_fails():
    time = np.linspace(0, 30e-9, 30001)
    ramp = np.where(time < STEP, 0.2, 0.2 + 1e7 * (time - STEP))
    with pytest.raises(MeasureError):
        settle(time, ramp, STEP, PERIOD, tolerance=1e-3)


def test_step_outside_run_fails():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(MeasureError):
        settle(time, np.zeros_like(time), 0.5e-9, PERIOD, tolerance=1e-3)


def test_missing_tolerance_fails():
    time = np.linspace(0, 80e-9, 8001)
    with pytest.raises(MeasureError):
        settle(time, detected(time, 0.2, 0.3), STEP, PERIOD)


def test_command_line(tmp_path, capsys):
    time = np.linspace(0, 80e-9, 80001)
    path = tmp_path / "wave.txt"
    write(path, time, detected(time, 0.3, 0.4))
    assert main(["settle", str(path), "v(out)", "--step", str(STEP), "--period", str(PERIOD),
                 "--tolerance", "1e-3"]) == 0
    text = capsys.readouterr().out
    assert "step_mv = 100" in text
    assert "settle_ns = 13.8" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0.0 0.1\n 1e-9 abc\n")
    assert main(["settle", str(path), "v(out)", "--step", "1e-9", "--period", "1e-10",
                 "--tolerance", "1e-3"]) == 1


def test_missing_file_fails(tmp_path):
    assert main(["settle", str(tmp_path / "none.txt"), "v(out)", "--step", "1e-9", "--period", "1e-10",
                 "--tolerance", "1e-3"]) == 1
