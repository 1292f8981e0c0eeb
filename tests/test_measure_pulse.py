# ----------------------------------------------------------------------------
# test_measure_pulse.py  known answers for pulse widths and edge delay
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.pulse import duty_cycle, edge_delay, pulse_widths


def square(time, frequency, delay=0.0, duty=0.5, edge=5e-12):
    phase = np.mod((time - delay) * frequency, 1.0)
    period = 1.0 / frequency
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - duty) * period / edge, 0, 1)
    return 1.2 * (rise - fall)


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for index, value in enumerate(time):
            row = [value] + [columns[name][index] for name in columns]
            handle.write(" " + " ".join(f"{item:.12e}" for item in row) + "\n")


TIME = np.arange(0, 20e-9, 1e-12)


# pulse widths

def test_duty_of_a_40_percent_clock():
    clock = square(TIME, 2.5e9, delay=0.1e-9, duty=0.4)
    highs, lows = pulse_widths(TIME, clock)
    assert np.allclose(highs, 160e-12, atol=1e-12)
    assert np.allclose(lows, 240e-12, atol=1e-12)
    assert duty_cycle(TIME, clock) == pytest.approx(0.4, abs=0.005)


def test_one_short_pulse_is_the_minimum():
    clock = square(TIME, 1.25e9, delay=0.1e-9)
    runt = (TIME > 10.3e-9) & (TIME < 10.33e-9)
    clock = np.where(runt, 1.2, clock)
    highs, lows = pulse_widths(TIME, clock)
    assert highs.min() == pytest.approx(30e-12, abs=2e-12)
    assert lows.min() == pytest.approx(172.5e-12, abs=2e-12)
    assert highs.max() == pytest.approx(400e-12, abs=2e-12)


def test_short_low_pulse_found_in_either_order():
    early = square(TIME, 1.25e9, delay=0.1e-9)
    notch = (TIME > 3.5e-9) & (TIME < 3.55e-9)
    first = np.where(notch, 0.0, early)
    notch_late = (TIME > 15.5e-9) & (TIME < 15.58e-9)
    second = np.where(notch_late, 0.0, first)
    _, lows = pulse_widths(TIME, second)
    assert lows.min() == pytest.approx(50e-12, abs=2e-12)


def test_flat_signal_fails():
    with pytest.raises(MeasureError):
        pulse_widths(TIME, np.zeros_like(TIME))


# edge delay

def test_delay_of_a_divider_stage():
    clock = square(TIME, 2.5e9, delay=0.1e-9)
    divided = square(TIME, 1.25e9, delay=0.1e-9 + 70e-12)
    delays = edge_delay(TIME, clock, divided, source_edge="rise", target_edge="rise")
    assert np.allclose(delays, 70e-12, atol=1e-12)


def test_delay_picks_the_latest_earlier_edge_of_either_polarity():
    clock = square(TIME, 2.5e9, delay=0.1e-9)
    inverted = 1.2 - square(TIME, 2.5e9, delay=0.1e-9 + 230e-12)
    delays = edge_delay(TIME, clock, inverted, source_edge="both", target_edge="rise")
    assert np.allclose(delays, 30e-12, atol=1e-12)


def test_delay_without_target_edges_fails():
    clock = square(TIME, 2.5e9)
    with pytest.raises(MeasureError):
        edge_delay(TIME, clock, clock, after=30e-9)


# command line

def test_command_line(tmp_path, capsys):
    path = os.path.join(tmp_path, "wave.txt")
    clock = square(TIME, 2.5e9, delay=0.1e-9, duty=0.45)
    divided = square(TIME, 1.25e9, delay=0.1e-9 + 90e-12)
    write_wrdata(path, TIME, {"v(clk)": clock, "v(q)": divided})
    assert main(["pulses", path, "v(clk)"]) == 0
    text = capsys.readouterr().out
    assert "min_high_ps = 180.00" in text
    assert "min_low_ps = 220.00" in text
    assert main(["delay", path, "v(clk)", "v(q)", "--source-edge", "rise"]) == 0
    assert "delay_ps = 90.00" in capsys.readouterr().out


def test_command_line_missing_file(tmp_path):
    assert main(["pulses", os.path.join(tmp_path, "none.txt"), "v(clk)"]) == 1
