# ----------------------------------------------------------------------------
# test_measure_detector.py  detector gain and the loads on vtune
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.detector import charge_slope, read_charges
from measure.filter import fit_filter, shunt_capacitance

OFFSETS = [0, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12, 50e-12, -50e-12, 100e-12, -100e-12]


def detector(offset, gain=515e-6, leak=1.1e-15, soft=0.0):
    """Net charge of a detector and pump whose gain falls by soft at 100 ps."""
    return leak + gain * offset * (1 - soft * abs(offset) / 100e-12)


# ---------------------------------------------------------------- charge against offset

@pytest.mark.parametrize("gain", [515e-6, 380e-6])
def test_slope_known_answer(gain):
    charges = [detector(x, gain) for x in OFFSETS]
    slope, zero = charge_slope(OFFSETS, charges)
    assert slope == pytest.approx(gain, rel=1e-9)
    assert zero == pytest.approx(1.1e-15, rel=1e-9)


def test_slope_is_small_signal():
    # 20 % less gain at 100 ps moves the slope by only 2 % of it within 10 ps
    charges = [detector(x, soft=0.2) for x in OFFSETS]
    slope, _ = charge_slope(OFFSETS, charges)
    assert slope == pytest.approx(515e-6, rel=0.03)
    assert slope > 0.95 * 515e-6


def test_slope_in_any_order():
    charges = [detector(x) for x in OFFSETS]
    forward = charge_slope(OFFSETS, charges)
    backward = charge_slope(OFFSETS[::-1], charges[::-1])
    assert forward == pytest.approx(backward)


def test_swapped_sign_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        charge_slope(OFFSETS, [-detector(x) for x in OFFSETS])


def test_one_sided_offsets_fail():
    offsets = [0, 5e-12, 10e-12, 20e-12, -50e-12]
    with pytest.raises(MeasureError, match="two offsets on each side"):
        charge_slope(offsets, [detector(x) for x in offsets])


def test_charge_file(tmp_path, capsys):
    path = tmp_path / "detector.txt"
    path.write_text("offset charge\n" + "".join(f"{x:.6e} {detector(x):.6e}\n" for x in OFFSETS))
    offsets, charges = read_charges(str(path))
    assert np.allclose(offsets, OFFSETS)
    assert main(["detector", str(path)]) == 0
    assert "kpd_a = 5.15" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "offset charge\n", "time charge\n0 1\n1 2\n2 3\n3 4\n",
                                  "offset charge\n0 1\n1 2\n2 x\n3 4\n", "offset charge\n0 1 2\n1 2\n2 3\n3 4\n"])
def test_garbled_charge_file_fails(tmp_path, text):
    path = tmp_path / "detector.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_charges(str(path))
    with pytest.raises(MeasureError):
        read_charges(str(tmp_path / "none.txt"))


# ---------------------------------------------------------------- loads on vtune

def vtune_impedance(frequency, r1, c1, c2, feed=3e3, gate=0.885e-12, pump=0.304e-12):
    """Filter with the pump's capacitance across it and the varactor's gates behind their feed."""
    s = 2j * math.pi * frequency
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + s * pump + 1 / (feed + 1 / (s * gate))
    return 1 / admittance


def test_shunt_capacitance_known_answer():
    frequency = np.logspace(4, 7.5, 71)
    impedance = 1 / (2j * math.pi * frequency * 0.304e-12)
    assert shunt_capacitance(frequency, impedance, 1e6) == pytest.approx(0.304e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        shunt_capacitance(frequency, impedance, 1e9)


def test_every_load_counts_in_c2():
    # the varactor behind 3 kOhm counts nearly whole up to 30 MHz
    frequency = np.logspace(4, math.log10(30e6), 71)
    r1, c1, c2 = fit_filter(frequency, vtune_impedance(frequency, 12.1e3, 44e-12, 0.30e-12))
    assert c2 == pytest.approx(0.30e-12 + 0.304e-12 + 0.885e-12, rel=0.05)
    assert c1 == pytest.approx(44e-12, rel=0.01)
    assert r1 == pytest.approx(12.1e3, rel=0.05)
