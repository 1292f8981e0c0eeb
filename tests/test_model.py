# ----------------------------------------------------------------------------
# test_model.py  bandwidth, peaking and phase step of the loop model
# ----------------------------------------------------------------------------
import json
import math
import os
from dataclasses import replace

import numpy as np
import pytest

from model import ModelError, bandwidth, load, peaking
from model.inputs import Loop
from model.loop import spread, stability
from model.step import continuous_step, correction_share, pulse_current, sampled_step, settle_cycles

CASES = os.path.join(os.path.dirname(__file__), "cases")
PLAN = os.path.join(CASES, "model_loop_inputs.json")


def plan_loop():
    loop, _ = load([PLAN])
    return loop


def second_order(zeta, natural_hz):
    """A loop whose C2 is too small to matter: T(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    ratio, kpd, c1 = 32, 100e-6, 100e-12
    wn = 2 * math.pi * natural_hz
    kvco = wn ** 2 * ratio * c1 / kpd
    r1 = 2 * zeta * wn * ratio / (kpd * kvco)
    # The pump current differs from the detector and pump gain, which alone sets the loop.
    return Loop(corner="tt", vdd=1.2, temp_c=27, fref=156.25e6, ratio=ratio, icp=1.5 * kpd, kpd=kpd, r1=r1, c1=c1,
                c2=1e-20, kvco=kvco, kvco_lock=kvco, kvco_least=kvco, kvco_greatest=kvco,
                band_code=18, band_step=22e6, vtune_lock=0.6, runs={})


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_second_order_bandwidth(zeta):
    loop = second_order(zeta, 1e6)
    term = 1 + 2 * zeta ** 2
    expected = 1e6 * math.sqrt(term + math.sqrt(term ** 2 + 1))
    assert bandwidth(loop) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_second_order_peaking(zeta):
    loop = second_order(zeta, 1e6)
    u = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    expected = 10 * math.log10((1 + 4 * zeta ** 2 * u) / ((1 - u) ** 2 + 4 * zeta ** 2 * u))
    assert peaking(loop) == pytest.approx(expected, abs=1e-4)


def test_damping_of_0707_peaks_by_2_1_db():
    assert peaking(second_order(0.707, 1e6)) == pytest.approx(2.09, abs=0.01)
    assert bandwidth(second_order(0.707, 1e6)) == pytest.approx(2.058e6, rel=1e-3)


def test_plan_values():
    # R1 12.1 kOhm, C1 44 pF, C2 1.42 pF, 440 uA, 100 MHz/V, N 32
    loop = plan_loop()
    assert bandwidth(loop) == pytest.approx(3.65e6, rel=0.01)
    assert peaking(loop) == pytest.approx(0.8, abs=0.03)
    crossover, margin = stability(loop)
    assert crossover == pytest.approx(2.5e6, rel=0.01)
    assert margin == pytest.approx(68.5, abs=0.5)


def test_bandwidth_rises_with_loop_gain():
    loop = plan_loop()
    low = bandwidth(loop.with_kvco(0.7e8))
    high = bandwidth(loop.with_kvco(1.3e8))
    assert low < bandwidth(loop) < high
    assert high / low == pytest.approx(1.94, rel=0.03)


def test_spread_in_either_order():
    loop = plan_loop()
    swapped = Loop(**{**loop.__dict__, "kvco_least": loop.kvco_greatest,
                      "kvco_greatest": loop.kvco_least})
    forward, backward = spread(loop), spread(swapped)
    assert forward == backward
    assert forward["bandwidth_least"] < forward["bandwidth_greatest"]
    # peaking is worst at the low-gain end of the plan's spread
    assert forward["peaking_worst_kvco"] == pytest.approx(70e6, rel=1e-6)
    assert forward["peaking_worst"] == pytest.approx(peaking(loop.with_kvco(70e6)), abs=1e-9)


def test_spread_takes_in_a_lock_slope_beyond_the_window():
    loop = plan_loop()
    steep = Loop(**{**loop.__dict__, "kvco_lock": 1.2 * loop.kvco_greatest})
    flat = Loop(**{**loop.__dict__, "kvco_lock": 0.8 * loop.kvco_least})
    assert spread(steep)["kvco_greatest"] == pytest.approx(1.2 * loop.kvco_greatest)
    assert spread(steep)["bandwidth_greatest"] == pytest.approx(bandwidth(steep.with_kvco(steep.kvco_lock)), rel=1e-9)
    assert spread(flat)["kvco_least"] == pytest.approx(0.8 * loop.kvco_least)
    assert spread(flat)["bandwidth_least"] == pytest.approx(bandwidth(flat.with_kvco(flat.kvco_lock)), rel=1e-9)


def test_step_starts_at_the_step_and_decays():
    errors = sampled_step(plan_loop(), 100e-12, 30)
    assert errors[0] == pytest.approx(-100e-12, abs=1e-18)
    assert np.all(np.diff(errors[:15]) > 0)


def test_step_is_nearly_antisymmetric():
    # A lagging feedback edge comes while its own up pulse speeds the
    # oscillator, so it lands a little earlier than the mirror image.
    loop = plan_loop()
    late = sampled_step(loop, 100e-12, 20)
    early = sampled_step(loop, -100e-12, 20)
    assert np.max(np.abs(late + early)) < 0.5e-12
    assert early[0] == pytest.approx(100e-12, rel=1e-3)
    assert early[0] < 100e-12


def test_sampled_against_continuous():
    loop = plan_loop()
    sampled = sampled_step(loop, 100e-12, 40)
    continuous = continuous_step(loop, 100e-12, 40)
    assert np.max(np.abs(sampled - continuous)) < 4e-12
    assert correction_share(sampled) == pytest.approx(correction_share(continuous), abs=4)


def test_first_order_limit():
    # C1 large and C2 small leave the filter as R1 alone, so each down pulse of
    # width e moves the feedback by a = Kvco R1 Kpd / (N fref) times e, whatever
    # the pump current.
    kpd, r1, kvco = 100e-6, 10e3, 1e9
    loop = Loop(corner="tt", vdd=1.2, temp_c=27, fref=156.25e6, ratio=32, icp=0.8 * kpd, kpd=kpd, r1=r1, c1=1e-3,
                c2=1e-17, kvco=kvco, kvco_lock=kvco, kvco_least=kvco, kvco_greatest=kvco,
                band_code=18, band_step=22e6, vtune_lock=0.6, runs={})
    share = kvco * r1 * kpd / 5e9
    errors = sampled_step(loop, 100e-12, 8)
    expected = -100e-12 * (1 - share) ** np.arange(8)
    assert np.allclose(errors, expected, rtol=1e-5)


def test_correction_near_hand_value():
    # about half the step removed in ten cycles at the loop bench's 77.4 MHz/V
    loop = plan_loop().with_kvco(77.4e6)
    assert correction_share(sampled_step(loop, 100e-12, 11)) == pytest.approx(54.4, abs=1.0)


def test_settling_from_a_frequency_offset():
    loop = plan_loop()
    cycles, errors = settle_cycles(loop, 11e6, 1e-9, 0.5e-9, 600)
    assert 0 < cycles < 100
    assert np.all(np.abs(errors[cycles:]) < 0.5e-9)
    with pytest.raises(ModelError, match="not settled"):
        settle_cycles(loop, 11e6, 1e-9, 1e-15, 200)


# ---------------------------------------------------------------- charge of wide pulses

def test_pulse_current_follows_the_charge_curve():
    # 440 uA near lock, 384 uA of slope from 10 to 100 ps, which goes on beyond
    curve = ((-100e-12, -39e-15), (-10e-12, -4.4e-15), (0.0, 0.0), (10e-12, 4.4e-15), (100e-12, 39e-15))
    loop = replace(plan_loop(), charge=curve)
    assert pulse_current(loop, 5e-12) == pytest.approx(440e-6, rel=1e-9)
    assert pulse_current(loop, -100e-12) == pytest.approx(390e-6, rel=1e-9)
    assert pulse_current(loop, 200e-12) == pytest.approx((39e-15 + 100e-12 * 34.6e-15 / 90e-12) / 200e-12, rel=1e-9)
    assert pulse_current(replace(loop, charge=()), 200e-12) == loop.kpd


def test_wide_pulses_slow_the_step():
    # a curve that falls below kpd on wide pulses removes less of a 200 ps step
    loop = plan_loop()
    straight = tuple((x, loop.kpd * x) for x in (-300e-12, -10e-12, 0.0, 10e-12, 300e-12))
    bent = ((-300e-12, -0.6 * loop.kpd * 300e-12), (-10e-12, -loop.kpd * 10e-12), (0.0, 0.0),
            (10e-12, loop.kpd * 10e-12), (300e-12, 0.6 * loop.kpd * 300e-12))
    linear = correction_share(sampled_step(replace(loop, charge=straight), 200e-12, 11))
    assert linear == pytest.approx(correction_share(sampled_step(replace(loop, charge=()), 200e-12, 11)), abs=1e-6)
    assert correction_share(sampled_step(replace(loop, charge=bent), 200e-12, 11)) < linear - 5


def test_charge_curve_must_rise(tmp_path):
    data = json.load(open(PLAN))
    data["kpd_curve"] = [[-1e-11, 1e-15], [-5e-12, -1e-15], [5e-12, 2e-15], [1e-11, 4e-15]]
    path = tmp_path / "falling.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="kpd_curve"):
        load([str(path)])
