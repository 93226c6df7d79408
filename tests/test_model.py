# ------------------------------------------------------------------
# test_model.py  known-answer cases for the loop model
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from junrail.model import (
    BOLTZMANN,
    DeviceNoise,
    LoopParameters,
    ModelError,
    bandwidth_hz,
    closed_loop,
    fast_slow,
    jitter_rms_s,
    jitter_shares,
    loop_spread,
    open_loop,
    oscillator_noise,
    peaking_db,
    pick_pump_code,
    pump_code_table,
    pump_noise,
    reference_noise,
    resistor_noise,
    ring_phase_noise,
    scaled_filter,
    step_continuous,
    step_events,
)

# design point at tt
DESIGN = dict(icp=20e-6, r=7e3, c1=25e-12, c2=0.6e-12, n=16, kv=5e9)


def near(expected, rel=1e-6):
    # pytest.approx alone allows 1e-12 absolute, a whole picosecond here
    return pytest.approx(expected, rel=rel, abs=0)


def design_loop(**changes):
    return LoopParameters(**{**DESIGN, **changes})


def second_order(f_3db, zeta, n=16, kv=5e9, c1=25e-12):
    # invert the textbook closed form for Icp and R
    a = 2 * zeta**2 + 1
    wn = 2 * math.pi * f_3db / math.sqrt(a + math.sqrt(a * a + 1))
    icp = wn**2 * n * c1 / kv
    r = 2 * zeta / (c1 * wn)
    return LoopParameters(icp=icp, r=r, c1=c1, c2=0.0, n=n, kv=kv)


# ------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------

def test_second_order_matches_the_closed_form():
    icp, r, c1, n, kv = 10e-6, 10e3, 20e-12, 16, 4e9
    p = LoopParameters(icp=icp, r=r, c1=c1, c2=0.0, n=n, kv=kv)
    wn = math.sqrt(icp * kv / (n * c1))
    zeta = r * c1 * wn / 2
    a = 2 * zeta**2 + 1
    f_3db = wn / (2 * math.pi) * math.sqrt(a + math.sqrt(a * a + 1))

    # peak of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) at u = (w / wn)^2
    u = (math.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    peak = 10 * math.log10((1 + 4 * zeta**2 * u) / ((1 - u) ** 2 + 4 * zeta**2 * u))

    assert bandwidth_hz(p) == near(f_3db, rel=5e-3)
    assert peaking_db(p) == pytest.approx(peak, abs=0.02)


def test_unit_slip_moves_the_bandwidth():
    p = second_order(3e6, 1.2)
    bandwidth = bandwidth_hz(p)
    assert bandwidth == near(3e6, rel=5e-3)
    for factor in (2 * math.pi, 1 / (2 * math.pi), math.sqrt(2 * math.pi), 1 / math.sqrt(2 * math.pi)):
        assert abs(bandwidth / (3e6 * factor) - 1) > 0.1


def test_gain_is_one_well_inside_the_loop():
    p = design_loop()
    assert abs(closed_loop(p, 1e3)) == pytest.approx(1.0, abs=1e-6)
    assert abs(open_loop(p, 1e9)) < 1e-3


def test_fast_dynamics_change_nothing():
    f = np.geomspace(1e4, 1e9, 200)
    slow = fast_slow(0.3, 10e-9)
    assert bandwidth_hz(design_loop(dynamics=fast_slow(1.0, 1e-9))) == near(bandwidth_hz(design_loop()), rel=1e-9)
    assert bandwidth_hz(design_loop(dynamics=(f, slow.response(f)))) == near(bandwidth_hz(design_loop(dynamics=slow)), rel=1e-3)
    assert peaking_db(design_loop(dynamics=slow)) > peaking_db(design_loop()) + 0.2


def test_corner_scaling():
    assert scaled_filter(7e3, 25e-12, 0.6e-12, 1.2, 0.8) == near((8.4e3, 20e-12, 0.48e-12))


# ------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------

@pytest.mark.parametrize("icp, bandwidth", [(11e-6, 5e6), (20e-6, 9e6)])
def test_event_and_continuous_forms_agree(icp, bandwidth):
    # The event loop acts on each cycle's charge at its edge, half a cycle
    # ahead of the continuous pump, so the continuous form is read at
    # mid-cycle. Read at the edge it differs by up to 3.7 % at 5 MHz.
    p = design_loop(icp=icp)
    assert bandwidth_hz(p) == near(bandwidth, rel=0.03)
    step = 100e-12
    events = step_events(p, step, 200)
    continuous = step_continuous(p, step, 200, offset=0.5)
    assert np.max(np.abs(events.error - continuous.error)) < 0.02 * step
    assert abs(events.error[-1]) < 0.01 * step


def test_reference_leading_gives_positive_error():
    p = design_loop(icp=11e-6)
    assert step_continuous(p, 50e-12, 3).error[0] == near(50e-12)
    assert step_events(p, 50e-12, 3).error[0] == near(50e-12, rel=5e-3)
    assert step_events(p, -50e-12, 3).error[0] == near(-50e-12, rel=5e-3)


def test_reset_mismatch_and_leakage_offsets():
    # Each run starts at its offset, so the slow tail of the step has died
    # out. A stronger UP settles on DN pulses of 19 uA, a weaker one on UP
    # pulses of 19 uA.
    p = design_loop()
    for mismatch in (2e-6, -2e-6):
        offset = -mismatch * 40e-12 / 19e-6
        reset = step_events(p, offset, 100, t_on=40e-12, mismatch=mismatch)
        assert reset.error[-1] == near(offset, rel=1e-3)
    offset = 1e-9 / (250e6 * 20e-6)
    leakage = step_events(p, offset, 100, leakage=1e-9)
    assert leakage.error[-1] == near(offset, rel=1e-3)


def test_switching_charge_offset():
    # Charge taken from nbias once a cycle settles on UP pulses that
    # return it: 0.2 fC at 20 uA is 10 ps.
    p = design_loop()
    for charge in (-0.2e-15, 0.2e-15):
        offset = -charge / 20e-6
        settled = step_events(p, offset, 100, t_on=40e-12, charge=charge)
        assert settled.error[-1] == near(offset, rel=1e-3)
    with pytest.raises(ModelError):
        step_events(p, 10e-12, 10, charge=0.1e-15)


# ------------------------------------------------------------------
# Noise and jitter
# ------------------------------------------------------------------

F = np.geomspace(1e3, 1e9, 301)


def test_noise_asymptotes():
    p = design_loop()
    assert reference_noise(p, F)[0] == near(2e-15 * 16**2, rel=1e-4)
    assert pump_noise(p, F, 1e-24)[0] == near(1e-24 * (2 * math.pi * 16 / 20e-6) ** 2, rel=1e-4)
    assert oscillator_noise(p, F, 1e-10)[-1] == near(1e-10, rel=2e-3)


def test_resistor_noise_equals_its_norton_current():
    # v_R in series with R is a current s C1 v_R / (1 + s R C1) into nbias
    p = design_loop(dynamics=fast_slow(0.3, 3e-9))
    s = 2j * np.pi * F
    s_i = 4 * BOLTZMANN * 398.15 * p.r * np.abs(s * p.c1 / (1 + s * p.r * p.c1)) ** 2
    np.testing.assert_allclose(resistor_noise(p, F, 398.15), pump_noise(p, F, s_i), rtol=1e-9)


def test_white_frequency_noise_by_hand():
    a = 1e-3
    expected = math.sqrt(a * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * 4e9)
    assert jitter_rms_s(F, a / F**2, 4e9) == near(expected, rel=1e-9)


def test_shares_add_in_power():
    shares, total = jitter_shares(F, {"flat": np.full(F.shape, 1e-16), "falling": 1e-3 / F**2}, 4e9)
    assert set(shares) == {"flat", "falling"}
    assert total == near(math.hypot(shares["flat"], shares["falling"]))
    assert shares["flat"] == near(math.sqrt(1e-16 * (100e6 - 10e3)) / (2 * math.pi * 4e9))


def test_ring_constant_isf():
    x = np.arange(16) / 16
    psd = np.full((16, F.size), 1e-24)
    ring = ring_phase_noise(F, 4e9, x, np.full(16, 3e12), [DeviceNoise(psd, psd[:, 0])], 1)
    np.testing.assert_allclose(ring, 9e24 * 1e-24 / (2 * np.pi * F) ** 2, rtol=1e-12)


def test_ring_sine_isf_folds_half():
    x = np.arange(32) / 32
    psd = np.full((32, F.size), 1e-24)
    ring = ring_phase_noise(F, 4e9, x, 3e12 * np.sin(2 * np.pi * x), [(psd, psd[:, 0])] * 2, 5)
    np.testing.assert_allclose(ring, 5 * 2 * 9e24 * 1e-24 / 2 / (2 * np.pi * F) ** 2, rtol=1e-12)


# ------------------------------------------------------------------
# Pump code and spread over N
# ------------------------------------------------------------------

def test_pump_code_nearest_target():
    p = design_loop()
    code, bandwidth = pick_pump_code(p, 9.1e6)
    assert code == 10
    assert bandwidth == near(bandwidth_hz(p))
    assert pick_pump_code(design_loop(kv=10e9), 9.1e6)[0] < code


def test_pump_code_table_in_both_orders():
    template = design_loop()
    kv = {12: 2.5e9, 18: 9e9}
    forward = pump_code_table(template, kv, 9.1e6)
    backward = pump_code_table(template, dict(reversed(list(kv.items()))), 9.1e6)
    assert forward == backward
    assert forward[12] > forward[18]


def test_spread_over_n_in_both_orders():
    slow = design_loop(n=18, icp=8e-6)
    fast = design_loop(n=12, icp=30e-6, dynamics=fast_slow(0.3, 10e-9))
    expected = (bandwidth_hz(slow), bandwidth_hz(fast), max(peaking_db(slow), peaking_db(fast)))
    assert expected[0] < expected[1]
    assert peaking_db(slow) != peaking_db(fast)
    assert tuple(loop_spread([slow, fast])) == near(expected)
    assert tuple(loop_spread([fast, slow])) == near(expected)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

@pytest.mark.parametrize("change", [dict(r=0.0), dict(r=-7e3), dict(c1=0.0), dict(c2=-1e-12), dict(icp=0.0), dict(icp=-2e-6), dict(kv=float("nan"))])
def test_bad_parameters_fail(change):
    with pytest.raises(ModelError):
        design_loop(**change)


def test_nan_in_noise_fails():
    p = design_loop()
    noisy = np.full(F.shape, 1e-24)
    noisy[5] = np.nan
    with pytest.raises(ModelError):
        pump_noise(p, F, noisy)
    with pytest.raises(ModelError):
        jitter_rms_s(F, noisy, 4e9)


def test_unstable_loop_fails():
    p = design_loop(dynamics=fast_slow(0.0, 1e-6))
    with pytest.raises(ModelError, match="unstable"):
        bandwidth_hz(p)
    with pytest.raises(ModelError, match="unstable"):
        step_events(p, 10e-12, 10)


def test_frequencies_must_increase():
    with pytest.raises(ModelError, match="increase"):
        open_loop(design_loop(), [1e6, 2e6, 2e6])
    with pytest.raises(ModelError, match="increase"):
        jitter_rms_s(F[::-1], 1e-3 / F[::-1] ** 2, 4e9)


def test_band_outside_the_data_fails():
    with pytest.raises(ModelError, match="covers"):
        jitter_rms_s(F[F > 20e3], 1e-3 / F[F > 20e3] ** 2, 4e9)
