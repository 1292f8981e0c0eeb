# ----------------------------------------------------------------------------
# test_measure_settled.py  settle check of oscillator reads
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from measure import MeasureError, settled_frequency
from measure.__main__ import main
from test_measure import write_wrdata


def chirp(time, start, slope):
    """Sine whose frequency moves linearly from start by slope (Hz per s)."""
    return np.sin(2 * math.pi * (start * time + 0.5 * slope * time ** 2))


TIME = np.arange(0, 10e-9, 2e-12)


def test_steady_tone_is_settled():
    value, drift = settled_frequency(TIME, chirp(TIME, 5.0e9, 0.0))
    assert value == pytest.approx(5.0e9, rel=2e-5)
    assert abs(drift) < 2e5


@pytest.mark.parametrize("slope", [1.0e15, -1.0e15])
def test_drift_sign_and_size(slope):
    # 2 ns between half centres: 2 MHz of drift either way, so the check fails
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequency(TIME, chirp(TIME, 5.0e9, slope))
    value, drift = settled_frequency(TIME, chirp(TIME, 5.0e9, slope), tolerance=1e7)
    assert drift == pytest.approx(slope * 2e-9, rel=0.05)


def test_drift_just_inside_passes():
    # 0.4 MHz of drift: inside 1 MHz, read at the end of the record
    value, drift = settled_frequency(TIME, chirp(TIME, 5.0e9, 2.0e14))
    assert drift == pytest.approx(4e5, rel=0.1)
    assert value == pytest.approx(5.0e9 + 2.0e14 * 8e-9, rel=2e-5)


def test_end_selects_the_window():
    # early window of a ramp that has stopped later: read at 5 ns it still drifts
    ramp = np.where(TIME < 5e-9, 1.0e15, 0.0)
    phase = 2 * math.pi * np.cumsum(5.0e9 + np.cumsum(ramp) * 2e-12) * 2e-12
    with pytest.raises(MeasureError):
        settled_frequency(TIME, np.sin(phase), end=5e-9)
    settled_frequency(TIME, np.sin(phase), end=10e-9)


def test_too_few_edges_fails():
    with pytest.raises(MeasureError, match="rising edges"):
        settled_frequency(TIME, chirp(TIME, 0.5e9, 0.0))


def test_flat_signal_fails():
    with pytest.raises(MeasureError):
        settled_frequency(TIME, np.zeros_like(TIME))


def test_command_line(tmp_path, capsys):
    path = os.path.join(tmp_path, "wave.txt")
    write_wrdata(path, TIME, {"a": chirp(TIME, 5.0e9, 0.0), "b": chirp(TIME, 4.9e9, 0.0)})
    assert main(["settled", path, "a", "b"]) == 0
    out = capsys.readouterr().out
    assert "frequency_hz.0 = 5.0000" in out
    assert "frequency_hz.1 = 4.9000" in out
    write_wrdata(path, TIME, {"a": chirp(TIME, 5.0e9, 0.0), "b": chirp(TIME, 4.9e9, 2e15)})
    assert main(["settled", path, "a", "b"]) == 1
    assert main(["settled", os.path.join(tmp_path, "missing.txt"), "a"]) == 1


def test_several_ends(tmp_path, capsys):
    # a tone that steps from 5.0 to 4.9 GHz at 5 ns: settled at 4.5 ns and at 10 ns,
    # not across the step
    frequency = np.where(TIME < 5e-9, 5.0e9, 4.9e9)
    phase = 2 * math.pi * np.cumsum(frequency) * 2e-12
    path = os.path.join(tmp_path, "wave.txt")
    write_wrdata(path, TIME, {"a": np.sin(phase)})
    assert main(["settled", path, "a", "--end", "4.5e-9", "10e-9"]) == 0
    out = capsys.readouterr().out
    assert "frequency_hz.0 = 5.0000" in out
    assert "frequency_hz.1 = 4.9000" in out
    assert main(["settled", path, "a", "--end", "10e-9", "4.5e-9"]) == 0
    out = capsys.readouterr().out
    assert "frequency_hz.0 = 4.9000" in out
    assert "frequency_hz.1 = 5.0000" in out
    assert main(["settled", path, "a", "--end", "4.5e-9", "7e-9"]) == 1
    assert "7e-09" in capsys.readouterr().err
    assert main(["settled", path, "a", "--end", "4.5e-9", "12e-9"]) == 1
    with pytest.raises(SystemExit):
        main(["settled", path, "a", "--end", "later"])


def relaxing(time, start, size, constant):
    """Sine whose frequency relaxes to start from start + size with a time constant."""
    excess = size * constant * (1 - np.exp(-time / constant))
    return np.sin(2 * math.pi * (start * time + excess))


LONG = np.arange(0, 40e-9, 2e-12)


def test_slow_mode_fails_the_hold():
    # 13 ns mode, 6 MHz at the start: 0.4 MHz left at 36 ns, 0.07 MHz between the
    # halves and 1.1 MHz against the read 16 ns earlier
    wave = relaxing(LONG, 5.0e9, 6e6, 13e-9)
    value, drift = settled_frequency(LONG, wave, end=36e-9)
    assert abs(drift) < 2e5
    with pytest.raises(MeasureError, match="since the read 16 ns earlier"):
        settled_frequency(LONG, wave, end=36e-9, hold=16e-9, hold_tolerance=2e5)


def test_fast_mode_passes_the_hold():
    wave = relaxing(LONG, 5.0e9, 6e6, 3e-9)
    value, drift = settled_frequency(LONG, wave, end=36e-9, hold=16e-9, hold_tolerance=2e5)
    assert value == pytest.approx(5.0e9, abs=2e4)


def test_hold_needs_the_record():
    wave = relaxing(LONG, 5.0e9, 0.0, 3e-9)
    with pytest.raises(MeasureError, match="before the record"):
        settled_frequency(LONG, wave, end=20e-9, hold=18e-9)
    with pytest.raises(MeasureError, match="shorter than the read"):
        settled_frequency(LONG, wave, end=20e-9, hold=2e-9)


def test_hold_on_the_command_line(tmp_path, capsys):
    path = os.path.join(tmp_path, "wave.txt")
    write_wrdata(path, LONG, {"a": relaxing(LONG, 5.0e9, 6e6, 13e-9)})
    assert main(["settled", path, "a", "--end", "36e-9"]) == 0
    capsys.readouterr()
    assert main(["settled", path, "a", "--end", "36e-9", "--hold", "16e-9",
                 "--hold-tolerance", "2e5"]) == 1
    assert "since the read" in capsys.readouterr().err
