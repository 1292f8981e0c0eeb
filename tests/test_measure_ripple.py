# ----------------------------------------------------------------------------
# test_measure_ripple.py  known answers for the ripple measurement
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from measure.__main__ import main
from measure.ripple import ripple
from measure.waveform import MeasureError

FREQUENCY = 78.125e6
PERIOD    = 1.0 / FREQUENCY


def pumped(time, amplitude, slope):
    """Settling level with a ripple at the clock and a smaller second harmonic."""
    return (2.2 + slope * time
            + amplitude * math.sqrt(2) * np.sin(2 * math.pi * FREQUENCY * time + 0.3)
            + 0.5 * amplitude * np.sin(4 * math.pi * FREQUENCY * time))


def write(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time v(vboost)\n")
        for moment, level in zip(time, value):
            handle.write(f" {moment:.12e} {level:.12e}\n")


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3])
def test_amplitude_despite_drift(amplitude):
    time = np.linspace(0, 40 * PERIOD, 40 * 200 + 1)
    value = pumped(time, amplitude, slope=5e4)
    found, peak_to_peak, slope = ripple(time, value, FREQUENCY, 4 * PERIOD, 32)
    assert found == pytest.approx(amplitude * math.sqrt(2), rel=0.01)
    assert slope == pytest.approx(5e4, rel=0.05)
    assert peak_to_peak > 2 * amplitude * math.sqrt(2)


def test_drift_alone_reads_near_zero():
    time = np.linspace(0, 20 * PERIOD, 4001)
    found, peak_to_peak, _ = ripple(time, 2.2 + 1e5 * time, FREQUENCY, 0.0, 16)
    assert found < 1e-7
    assert peak_to_peak < 1e-6


def test_window_outside_run_fails():
    time = np.linspace(0, 10 * PERIOD, 2001)
    with pytest.raises(MeasureError):
        ripple(time, pumped(time, 1e-3, 0), FREQUENCY, 2 * PERIOD, 16)


def test_command_line(tmp_path, capsys):
    time = np.linspace(0, 20 * PERIOD, 4001)
    path = tmp_path / "boost.txt"
    write(path, time, pumped(time, 1e-3, 0))
    assert main(["ripple", str(path), "v(vboost)", "--frequency", str(FREQUENCY),
                 "--start", "0", "--periods", "16"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ripple_mv"]) == pytest.approx(1.4142, rel=0.01)


@pytest.mark.parametrize("content", [None, "time v(vboost)\n 0 2.2\n 1e-9 garbage\n"])
def test_missing_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "boost.txt"
    if content is not None:
        path.write_text(content)
    assert main(["ripple", str(path), "v(vboost)", "--frequency", str(FREQUENCY), "--start", "0"]) == 1
