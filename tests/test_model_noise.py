# ----------------------------------------------------------------------------
# test_model_noise.py  phase-noise integral and oscillator estimate
# ----------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from model import ModelError
from model.loop import closed_loop, response
from model.noise import (detector_gain, edge_jitter, integrated_jitter, interpolate, pump_parts,
                         reference_profile)
from model.oscillator import free_running, upconversion
from test_model import plan_loop

CARRIER = 5e9


def test_flat_phase_noise():
    frequency = np.geomspace(1e4, 78e6, 4001)
    ssb = np.full_like(frequency, 1e-10)
    expected = math.sqrt(2 * 1e-10 * (78e6 - 1e4)) / (2 * math.pi * CARRIER)
    assert integrated_jitter(frequency, ssb, CARRIER) == pytest.approx(expected, rel=1e-6)


def test_one_over_f_squared():
    frequency = np.geomspace(1e4, 78e6, 20001)
    ssb = 1e-2 / frequency ** 2
    expected = math.sqrt(2 * 1e-2 * (1 / 1e4 - 1 / 78e6)) / (2 * math.pi * CARRIER)
    assert integrated_jitter(frequency, ssb, CARRIER) == pytest.approx(expected, rel=1e-4)


def test_integral_needs_the_whole_band():
    frequency = np.geomspace(1e5, 78e6, 100)
    with pytest.raises(ModelError, match="needs"):
        integrated_jitter(frequency, np.ones_like(frequency), CARRIER)


def test_reference_profile():
    assert 10 * math.log10(reference_profile(1e4)) == pytest.approx(-129.96, abs=0.01)
    assert 10 * math.log10(reference_profile(1e8)) == pytest.approx(-150.0, abs=0.01)
    assert 10 * math.log10(reference_profile(1e3)) == pytest.approx(-110.0, abs=0.01)


def test_edge_jitter_basis():
    loop = plan_loop()
    expected = math.sqrt(16 * 2 * 1.380649e-23 * 300.15 / 5e-15) / (1.2 / 40e-12)
    assert edge_jitter(loop) == pytest.approx(expected, rel=1e-9)


def test_interpolation_refuses_a_short_spectrum():
    with pytest.raises(ModelError, match="covers"):
        interpolate([1e3, 1e8], [1e4, 1e7], [1.0, 1.0], "pump")
    with pytest.raises(ModelError, match="positive"):
        interpolate([1e5], [1e4, 1e7], [1.0, -1.0], "pump")


def deck(sensitivity, white, flicker):
    phases = list(np.linspace(0, 2 * np.pi, 16, endpoint=False))
    points = list(np.linspace(0, 2 * np.pi, 8, endpoint=False))
    grid = [1e3, 1e4, 1e5, 1e6]
    return {
        "isf_phase": phases,
        "isf_rad_per_c": [sensitivity(x) for x in phases],
        "point_phase": points,
        "white_a2_per_hz": [white] * 8,
        "flicker_a2_per_hz": [[flicker * 1e3 / f for f in grid]] * 8,
        "frequency_hz": grid,
        "carrier_hz": CARRIER,
    }


def test_white_noise_with_constant_sensitivity():
    h, white = 2e12, 1e-22
    value = free_running(deck(lambda x: h, white, 0.0), np.array([1e6]))[0]
    assert value == pytest.approx(h ** 2 * white / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)


def test_white_noise_with_a_sine_sensitivity():
    # the mean of sin^2 over the cycle is one half
    h, white = 2e12, 1e-22
    value = free_running(deck(lambda x: h * math.sin(x), white, 0.0), np.array([1e6]))[0]
    assert value == pytest.approx(0.5 * h ** 2 * white / (2 * (2 * math.pi * 1e6) ** 2), rel=0.02)


def test_flicker_term_and_its_extension():
    h, flicker = 2e12, 1e-20
    values = free_running(deck(lambda x: h, 1e-30, flicker), np.array([1e4, 1e7]))
    for f, value in zip((1e4, 1e7), values):
        expected = h ** 2 * flicker * 1e3 / f / (2 * (2 * math.pi * f) ** 2)
        assert value == pytest.approx(expected, rel=1e-6)


def test_garbled_oscillator_deck_fails():
    broken = deck(lambda x: 1.0, 1e-22, 0.0)
    broken["white_a2_per_hz"] = broken["white_a2_per_hz"][:-1]
    with pytest.raises(ModelError, match="white"):
        free_running(broken, np.array([1e6]))
    broken = deck(lambda x: 1.0, 1e-22, 0.0)
    broken["isf_phase"][3] = 7.0
    with pytest.raises(ModelError, match="phases"):
        free_running(broken, np.array([1e6]))


# ---------------------------------------------------------------- pump split

def pump_deck(white, flicker, on_time=0.5e-9):
    grid = [1e3, 1e6, 1e9]
    return {"pump_noise": {"frequency_hz": grid, "pump_white_a2_per_hz": [white] * 3,
                           "pump_flicker_a2_per_hz": [flicker] * 3, "on_time_s": on_time}}


def test_pump_parts_scale_by_duty_and_its_square():
    # the measured detector gain, not the pump current, refers the pump's noise
    loop = replace(plan_loop(), kpd=1.24 * plan_loop().icp)
    frequency = np.array([1e4, 1e8])
    duty = 0.5e-9 * loop.fref
    referred = 0.5 * (2 * math.pi * loop.ratio / loop.kpd) ** 2 * np.abs(
        response(closed_loop(loop), frequency)) ** 2
    parts = pump_parts(loop, pump_deck(3e-21, 7e-21), frequency)
    assert parts["white"] == pytest.approx(3e-21 * duty * referred, rel=1e-9)
    assert parts["flicker"] == pytest.approx(7e-21 * duty ** 2 * referred, rel=1e-9)

    # the same densities in the other order follow their own rules
    swapped = pump_parts(loop, pump_deck(7e-21, 3e-21), frequency)
    assert swapped["white"] == pytest.approx(7e-21 * duty * referred, rel=1e-9)
    assert swapped["flicker"] == pytest.approx(3e-21 * duty ** 2 * referred, rel=1e-9)


def test_detector_gain_is_one_factor():
    loop = replace(plan_loop(), kpd=550e-6)
    assert detector_gain(loop) == pytest.approx(550e-6 / (2 * math.pi), rel=1e-12)


def test_pump_parts_that_fail():
    loop = plan_loop()
    with pytest.raises(ModelError, match="on-time"):
        pump_parts(loop, pump_deck(1e-21, 1e-21, on_time=7e-9), np.array([1e5]))
    deck = pump_deck(1e-21, 1e-21)
    del deck["pump_noise"]["pump_flicker_a2_per_hz"][-1]
    with pytest.raises(ModelError, match="shape"):
        pump_parts(loop, deck, np.array([1e5]))


# ---------------------------------------------------------------- tail upconversion

def tail_deck(pushing, density):
    return {"frequency_hz": [1e3, 1e5, 1e8], "tail_a2_per_hz": [density * 1e3 / f for f in (1e3, 1e5, 1e8)],
            "pushing_hz_per_a": pushing}


def test_upconversion_known_answer():
    # 1/f current noise gives 1/f^3 phase noise, whatever the pushing's sign
    for pushing in (-14e9, 14e9):
        values = upconversion(tail_deck(pushing, 1e-15), np.array([1e4, 1e6]))
        for f, value in zip((1e4, 1e6), values):
            assert value == pytest.approx(pushing ** 2 * 1e-15 * 1e3 / f / (2 * f ** 2), rel=1e-9)


def test_upconversion_that_fails():
    with pytest.raises(ModelError, match="covers"):
        upconversion(tail_deck(1e9, 1e-15), np.array([1e2]))
    deck = tail_deck(1e9, 1e-15)
    deck["tail_a2_per_hz"][1] = -1.0
    with pytest.raises(ModelError, match="positive"):
        upconversion(deck, np.array([1e4]))
