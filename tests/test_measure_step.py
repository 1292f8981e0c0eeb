# ----------------------------------------------------------------------------
# test_measure_step.py  known answers for overshoot and settling
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.__main__ import main
from measure.step import step_response
from measure.waveform import MeasureError

STEP = 20e-9
END  = 80e-9
SPAN = 5e-9
TAU  = 3e-9
RING = 6e-9


def exponential(time, initial, final, tau=TAU, start=STEP):
    return np.where(time < start, initial,
                    final + (initial - final) * np.exp(-(time - start) / tau))


def ringing(time, initial, final, omega, tau=RING, start=STEP):
    late = np.clip(time - start, 0, None)
    return np.where(time < start, initial,
                    final + (initial - final) * np.cos(omega * late) * np.exp(-late / tau))


def peak(omega, tau=RING):
    """Overshoot of ringing() in %: the first trough of cos(wt) exp(-t/tau)."""
    moment = (math.pi - math.atan(1.0 / (omega * tau))) / omega
    return -100.0 * math.cos(omega * moment) * math.exp(-moment / tau)


def write(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time v(rep)\n")
        for moment, level in zip(time, value):
            handle.write(f" {moment:.12e} {level:.12e}\n")


@pytest.mark.parametrize("initial, final", [(0.60, 0.65), (0.65, 0.60)])
def test_exponential_both_directions(initial, final):
    time = np.linspace(0, END, 80001)
    low, high, overshoot, duration = step_response(time, exponential(time, initial, final),
                                                   STEP, END, SPAN)
    assert low == pytest.approx(initial, abs=1e-6)
    assert high == pytest.approx(final, abs=1e-6)
    assert overshoot == pytest.approx(0.0, abs=1e-3)
    assert duration == pytest.approx(TAU * math.log(20), abs=5e-12)


@pytest.mark.parametrize("initial, final", [(0.30, 0.35), (0.35, 0.30)])
def test_ringing_overshoot(initial, final):
    omega = 2 * math.pi * 80e6
    time = np.linspace(0, END, 160001)
    _, _, overshoot, _ = step_response(time, ringing(time, initial, final, omega), STEP, END, SPAN)
    assert overshoot == pytest.approx(peak(omega), abs=0.05)
    assert overshoot > 20


def test_slower_step_reads_longer():
    time = np.linspace(0, END, 80001)
    fast = step_response(time, exponential(time, 0.6, 0.65), STEP, END, SPAN)[3]
    slow = step_response(time, exponential(time, 0.6, 0.65, 2 * TAU), STEP, END, SPAN)[3]
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_fraction_sets_the_band():
    time = np.linspace(0, END, 80001)
    duration = step_response(time, exponential(time, 0.6, 0.65), STEP, END, SPAN, fraction=0.01)[3]
    assert duration == pytest.approx(TAU * math.log(100), abs=5e-12)


def test_unsettled_run_fails():
    time = np.linspace(0, END, 8001)
    late = exponential(time, 0.6, 0.65) + np.where(time > END - 2e-9, 0.01, 0.0)
    with pytest.raises(MeasureError):
        step_response(time, late, STEP, END, SPAN)


def test_step_outside_run_fails():
    time = np.linspace(0, END, 8001)
    with pytest.raises(MeasureError):
        step_response(time, exponential(time, 0.6, 0.65), 2e-9, END, SPAN)
    with pytest.raises(MeasureError):
        step_response(time, exponential(time, 0.6, 0.65), STEP, 90e-9, SPAN)


def test_small_step_fails():
    time = np.linspace(0, END, 8001)
    with pytest.raises(MeasureError):
        step_response(time, exponential(time, 0.6, 0.601), STEP, END, SPAN, least=0.02)


def test_worst_of_two_steps_in_both_orders(tmp_path, capsys):
    omega = 2 * math.pi * 80e6
    time = np.linspace(0, 2 * END, 320001)
    gentle = exponential(time, 0.60, 0.65)
    ringy = ringing(time, 0.65, 0.60, omega, start=STEP + END)
    for first, second in ((gentle, ringy), (ringing(time, 0.60, 0.65, omega),
                                            exponential(time, 0.65, 0.60, start=STEP + END))):
        value = np.where(time < END, first, second)
        path = tmp_path / "wave.txt"
        write(path, time, value)
        assert main(["step", str(path), "v(rep)", str(STEP), str(END), str(STEP + END),
                     str(2 * END), "--span", str(SPAN)]) == 0
        text = capsys.readouterr().out
        values = dict(line.split(" = ") for line in text.strip().splitlines())
        assert float(values["overshoot_pct"]) == pytest.approx(peak(omega), abs=0.1)
        assert float(values["settle_ns"]) == max(float(values["settle_ns.0"]),
                                                 float(values["settle_ns.1"]))
        assert float(values["settle_ns"]) > 1e9 * TAU * math.log(20)


def test_odd_step_list_fails(tmp_path):
    time = np.linspace(0, END, 8001)
    path = tmp_path / "wave.txt"
    write(path, time, exponential(time, 0.6, 0.65))
    assert main(["step", str(path), "v(rep)", str(STEP), "--span", str(SPAN)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(rep)\n 0.0 0.1\n 1e-9 abc\n")
    assert main(["step", str(path), "v(rep)", "1e-9", "2e-9", "--span", "1e-10"]) == 1


def test_missing_file_fails(tmp_path):
    assert main(["step", str(tmp_path / "none.txt"), "v(rep)", "1e-9", "2e-9",
                 "--span", "1e-10"]) == 1


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, END, 8001)
    path = tmp_path / "wave.txt"
    write(path, time, exponential(time, 0.6, 0.65))
    assert main(["step", str(path), "v(other)", str(STEP), str(END), "--span", str(SPAN)]) == 1
