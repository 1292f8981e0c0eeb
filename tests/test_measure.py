# ----------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from measure import (MeasureError, Waveform, correction, count_cycles, crossings,
                     frequency, phase_error, read_wrdata, ripple_amplitude, spur_dbc)
from measure.__main__ import main
from measure.clock import worst
from measure.tuning import read_bands, tuning

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(time, frequency, delay=0.0, duty=0.5, edge=5e-12):
    """Rail-to-rail clock with linear edges, 0 to 1.2 V."""
    phase = np.mod((time - delay) * frequency, 1.0)
    period = 1.0 / frequency
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - duty) * period / edge, 0, 1)
    return 1.2 * (rise - fall)


def write_wrdata(path, time, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for index, value in enumerate(time):
            row = [value] + [columns[name][index] for name in names]
            handle.write(" " + " ".join(f"{item:.12e}" for item in row) + "\n")


# reading

def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "no_such_file.txt"))


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_no_header.txt",
                                  "wrdata_short_row.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, name))


def test_difference_column(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, {"v(outp)": 2 * time / 1e-9, "v(outn)": time / 1e-9})
    wave = read_wrdata(str(path))
    assert np.allclose(wave.column("v(outp)-v(outn)"), time / 1e-9)
    with pytest.raises(MeasureError):
        wave.column("v(cm)")


# edges and frequency

def test_rising_and_falling_edges_differ():
    time = np.arange(0, 10e-9, 1e-12)
    clock = square(time, 1e9, delay=0.1e-9, duty=0.3)
    rises = crossings(time, clock, edge="rise")
    falls = crossings(time, clock, edge="fall")
    assert rises[0] == pytest.approx(0.1e-9 + 2.5e-12, abs=1e-13)
    assert falls[0] == pytest.approx(0.4e-9 + 2.5e-12, abs=1e-13)


def test_ringing_near_level_is_one_edge():
    time = np.arange(0, 3.5e-9, 1e-12)
    wave = np.sin(2 * math.pi * 1e9 * time) + 0.02 * np.sin(2 * math.pi * 40e9 * time)
    assert len(crossings(time, wave, level=0.0)) == 3


@pytest.mark.parametrize("hertz", [2.5e9, 5.0e9])
def test_frequency_known(hertz):
    time = np.arange(0, 8e-9, 2e-12)
    value, cycles = frequency(time, np.sin(2 * math.pi * hertz * time + 0.3), after=1e-9)
    assert value == pytest.approx(hertz, rel=1e-4)
    assert cycles >= 10


def test_frequency_needs_edges():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        frequency(time, np.sin(2 * math.pi * 1e9 * time))
    with pytest.raises(MeasureError):
        frequency(time, np.zeros_like(time))


# counts

def test_count_thirty_two():
    time = np.arange(0, 40e-9, 2e-12)
    oscillator = np.sin(2 * math.pi * 5e9 * time)
    clock = square(time, 156.25e6, delay=1.03e-9)
    counts = count_cycles(time, oscillator, clock)
    assert set(counts) == {32}


def test_count_sees_one_slip_in_either_place():
    time = np.arange(0, 40e-9, 2e-12)
    oscillator = np.sin(2 * math.pi * 5e9 * time)
    period = 6.4e-9
    for long_cycle in (1, 3):
        edges = 1.03e-9 + period * np.arange(6)
        edges[long_cycle + 1:] += 0.2e-9
        clock = np.zeros_like(time)
        for edge in edges:
            clock += 1.2 * np.clip((time - edge) / 5e-12, 0, 1)
            clock -= 1.2 * np.clip((time - edge - period / 2) / 5e-12, 0, 1)
        counts = count_cycles(time, oscillator, clock)
        assert counts[long_cycle] == 33
        assert int(32 + worst(counts - 32)) == 33


# phase error

@pytest.mark.parametrize("delay", [30e-12, -30e-12])
def test_phase_error_sign(delay):
    time = np.arange(0, 30e-9, 1e-12)
    ref = square(time, 156.25e6, delay=1e-9)
    fb = square(time, 156.25e6, delay=1e-9 + delay)
    errors = phase_error(time, ref, fb, after=0.5e-9)
    assert np.allclose(errors, delay, atol=1e-13)


@pytest.mark.parametrize("values,expected", [([10, -40, 5], -40), ([-10, 40, 5], 40),
                                             ([40, -10], 40), ([-40, 10], -40)])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert worst(values) == expected


def test_phase_spread_of_a_drifting_feedback(tmp_path, capsys):
    # feedback 20 ps late, moving 1 ps a cycle later: 16 cycles span 15 ps
    time = np.arange(0, 110e-9, 1e-12)
    period = 1 / 156.25e6
    ref = square(time, 156.25e6, delay=1e-9)
    fb = np.zeros_like(time)
    for k in range(18):
        edge = 1e-9 + k * period + 20e-12 + k * 1e-12
        fb += 1.2 * np.clip((time - edge) / 5e-12 + 0.5, 0, 1)
        fb -= 1.2 * np.clip((time - edge - period / 2) / 5e-12 + 0.5, 0, 1)
    path = tmp_path / "phase.txt"
    write_wrdata(path, time, {"ref": ref, "fb": fb})
    assert main(["phase", str(path), "ref", "fb", "--after", "0.5e-9", "--last", "16"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["error_spread_ps"]) == pytest.approx(15.0, abs=0.2)
    # the square reference crosses half way up its 5 ps edge, 2.5 ps after its delay
    assert float(values["error_mean_ps"]) == pytest.approx(29.5 - 2.5, abs=0.2)
    assert main(["phase", str(path), "ref", "fb", "--last", "40"]) == 1


def test_phase_error_far_edge_fails():
    time = np.arange(0, 30e-9, 1e-12)
    ref = square(time, 156.25e6, delay=1e-9)
    fb = square(time, 156.25e6, delay=1e-9 + 3.3e-9)
    with pytest.raises(MeasureError):
        phase_error(time, ref, fb)


def _phase_runs(decay):
    """Base run with a 5 ps offset; step run delays the reference by 100 ps."""
    time = np.arange(0, 76e-9, 1e-12)
    period = 6.4e-9
    first = 2e-9
    base = {"v(ref)": square(time, 156.25e6, delay=first),
            "v(fb)": square(time, 156.25e6, delay=first + 5e-12)}
    fb_step = np.zeros_like(time)
    for cycle in range(13):
        edge = first + cycle * period
        shift = 100e-12 * (1 - decay ** cycle)
        fb_step += 1.2 * np.clip((time - edge - 5e-12 - shift) / 5e-12, 0, 1)
        fb_step -= 1.2 * np.clip((time - edge - 5e-12 - shift - period / 2) / 5e-12, 0, 1)
    step = {"v(ref)": square(time, 156.25e6, delay=first + 100e-12), "v(fb)": fb_step}
    return Waveform(time, step), Waveform(time, base), first - 1e-9


def test_correction_known_share():
    step_wave, base_wave, first = _phase_runs(decay=0.8)
    step, residual, share = correction(step_wave, base_wave, "v(ref)", "v(fb)", first)
    assert step == pytest.approx(-100e-12, abs=0.5e-12)
    assert share == pytest.approx(100 * (1 - 0.8 ** 10), abs=1.0)


def test_correction_wrong_sign_is_negative():
    step_wave, base_wave, first = _phase_runs(decay=1.04)
    _, _, share = correction(step_wave, base_wave, "v(ref)", "v(fb)", first)
    assert share < 0


def test_correction_without_step_fails():
    _, base_wave, first = _phase_runs(decay=0.8)
    with pytest.raises(MeasureError):
        correction(base_wave, base_wave, "v(ref)", "v(fb)", first)


# spur

def test_ripple_and_spur_known():
    time = np.arange(0, 64e-9, 5e-12)
    fref = 156.25e6
    vtune = 0.6 + 0.010 * np.sin(2 * math.pi * fref * time + 1.0) \
        + 0.004 * np.sin(2 * math.pi * 2 * fref * time)
    amplitude = ripple_amplitude(time, vtune, fref, after=3.2e-9)
    assert amplitude == pytest.approx(0.010, rel=1e-3)
    beta = 100e6 * 0.010 / fref
    assert spur_dbc(amplitude, fref, 100e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)
    assert spur_dbc(2 * amplitude, fref, 100e6) - spur_dbc(amplitude, fref, 100e6) == \
        pytest.approx(6.02, abs=0.01)


def test_spur_bad_inputs_fail():
    time = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(MeasureError):
        ripple_amplitude(time, np.ones_like(time), 156.25e6)
    with pytest.raises(MeasureError):
        spur_dbc(0.0, 156.25e6, 100e6)
    with pytest.raises(MeasureError):
        spur_dbc(0.01, 156.25e6, -100e6)


# tuning

def test_tuning_worst_pair_in_both_orders():
    bands = read_bands(os.path.join(CASES, "tuning_two_pairs.csv"))
    f_low, f_high, overlap, code = tuning(bands)
    assert f_low == 5.575e9 and f_high == 5.660e9
    assert overlap == pytest.approx(0.04 / 0.06) and code == 8
    # the same table with the tighter pair at the other end
    mirrored = {8: (5.585e9, 5.645e9), 9: (5.580e9, 5.640e9), 10: (5.560e9, 5.620e9)}
    _, _, overlap, code = tuning(mirrored)
    assert overlap == pytest.approx(0.04 / 0.06) and code == 9


@pytest.mark.parametrize("name", ["tuning_swapped.csv", "tuning_gap.csv", "missing.csv"])
def test_tuning_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        tuning(read_bands(os.path.join(CASES, name)))


def test_tuning_gap_is_negative_overlap():
    _, _, overlap, _ = tuning({8: (5.60e9, 5.62e9), 9: (5.55e9, 5.58e9)})
    assert overlap < 0


# command line

def test_command_line_fails_on_garbled_input(capsys):
    assert main(["frequency", os.path.join(CASES, "wrdata_garbled.txt"), "v(a)"]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_line_prints_figures(tmp_path, capsys):
    time = np.arange(0, 8e-9, 2e-12)
    path = tmp_path / "osc.txt"
    write_wrdata(path, time, {"v(outp)": np.sin(2 * math.pi * 5e9 * time),
                              "v(outn)": -np.sin(2 * math.pi * 5e9 * time)})
    assert main(["frequency", str(path), "v(outp)-v(outn)", "--after", "1e-9"]) == 0
    out = capsys.readouterr().out
    assert "frequency_hz = 5.0000" in out
