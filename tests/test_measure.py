# ------------------------------------------------------------------
# test_measure.py  known-answer cases for the waveform extractors
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from junrail import measure

from junrail.measure import (
    MeasureError,
    average_power,
    crossings,
    cycle_counts,
    fit_settling,
    settled_lock,
    duty_cycles,
    duty_from_edges,
    frequency,
    lock_decision,
    periods,
    phase_errors,
    pulse_widths,
    read_wrdata,
    reference_spur_dbc,
    worst_max,
    worst_min,
)

CASES = Path(__file__).parent / "cases"

# measure_square_4g.txt was written by ngspice from a PULSE source of 0 to
# 0.7 V, 100 ps delay, 15 ps edges, 85 ps top and 250 ps period, beside a
# 0.7 V supply loaded by 7 kohm. At 0.35 V it rises at 107.5 ps plus whole
# periods and stays high for 100 ps (40 % duty).
SQUARE = CASES / "measure_square_4g.txt"
SQUARE_STOP = 1.1e-9
MID = 0.35
PS = 1e-12

REF_PERIOD = 4e-9


def square():
    data = read_wrdata(SQUARE, t_stop=SQUARE_STOP)
    return data["time"], data["v(a)"]


def ref_train(count=40):
    return 1e-9 + REF_PERIOD * np.arange(count)


def fb_train(ref, error_ps):
    return ref + np.broadcast_to(error_ps, ref.shape) * PS


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_read_square():
    data = read_wrdata(SQUARE, t_stop=SQUARE_STOP)
    assert list(data) == ["time", "v(a)", "v(b)", "i(vsup)"]
    assert len({len(column) for column in data.values()}) == 1
    assert data["time"][-1] == pytest.approx(SQUARE_STOP)


def test_read_stop_tolerance():
    read_wrdata(SQUARE, t_stop=SQUARE_STOP * 1.0009)
    with pytest.raises(MeasureError):
        read_wrdata(SQUARE, t_stop=SQUARE_STOP * 1.0011)


def test_read_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


def test_read_empty():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "measure_empty.txt")


def test_read_truncated():
    assert read_wrdata(CASES / "measure_truncated.txt")["time"][-1] == pytest.approx(0.6e-9)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "measure_truncated.txt", t_stop=SQUARE_STOP)


def test_read_garbled_row():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "measure_garbled.txt")


def test_read_short_row(tmp_path):
    lines = SQUARE.read_text().splitlines()
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(lines[:40] + [lines[40][:30]]) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_no_header(tmp_path):
    lines = SQUARE.read_text().splitlines()
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_too_few_rows(tmp_path):
    lines = SQUARE.read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-12 nan\n 2e-12 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_repeated_time_dropped():
    data = read_wrdata(CASES / "measure_repeat.txt")
    assert np.all(np.diff(data["time"]) > 0)
    assert len(data["time"]) == 4


def test_read_time_goes_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 0 0\n 2e-12 0\n 1e-12 0\n 3e-12 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


# ------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------

def test_crossings_rise_and_fall():
    t, v = square()
    rises = crossings(t, v, MID, "rise")
    falls = crossings(t, v, MID, "fall")
    assert rises / PS == pytest.approx([107.5, 357.5, 607.5, 857.5], abs=1e-6)
    assert falls / PS == pytest.approx([207.5, 457.5, 707.5, 957.5], abs=1e-6)
    assert crossings(t, v, MID, "both") / PS == pytest.approx(np.sort(np.r_[rises, falls]) / PS, abs=1e-6)


def test_crossings_bad_edge():
    t, v = square()
    with pytest.raises(MeasureError):
        crossings(t, v, MID, "up")


def test_frequency_and_periods():
    t, v = square()
    rises = crossings(t, v, MID)
    assert frequency(rises) == pytest.approx(4.0e9, rel=1e-9)
    assert periods(rises) / PS == pytest.approx([250.0] * 3, abs=1e-6)
    with pytest.raises(MeasureError):
        frequency(rises[:2])


# ------------------------------------------------------------------
# Duty cycle and pulse widths
# ------------------------------------------------------------------

def test_duty_forty_percent():
    t, v = square()
    assert duty_cycles(t, v, MID) == pytest.approx([0.4] * 3, abs=1e-9)


def test_duty_inverted_is_sixty_percent():
    t, v = square()
    assert duty_cycles(t, 0.7 - v, MID) == pytest.approx([0.6] * 3, abs=1e-9)


def test_duty_swapped_edges():
    rises = 250e-12 * np.arange(5)
    falls = rises + 100e-12
    assert duty_from_edges(rises, falls) == pytest.approx([0.4] * 4, abs=1e-9)
    assert duty_from_edges(falls, rises) == pytest.approx([0.6] * 4, abs=1e-9)


def test_duty_edges_not_alternating():
    rises = 250e-12 * np.arange(5)
    falls = np.sort(np.r_[rises[:-1] + 100e-12, 660e-12])
    with pytest.raises(MeasureError):
        duty_from_edges(rises, falls)


def test_pulse_widths():
    t, v = square()
    highs, lows = pulse_widths(t, v, MID)
    assert highs / PS == pytest.approx([100.0] * 4, abs=1e-6)
    assert lows / PS == pytest.approx([150.0] * 3, abs=1e-6)


def test_pulse_widths_runt():
    t = np.arange(0, 1000) * PS
    v = np.zeros_like(t)
    v[200:230] = 0.7
    v[500:700] = 0.7
    highs, lows = pulse_widths(t, v, MID)
    assert highs / PS == pytest.approx([30.0, 200.0], abs=1e-6)
    assert lows / PS == pytest.approx([270.0], abs=1e-6)


# ------------------------------------------------------------------
# Phase error and cycle counts
# ------------------------------------------------------------------

def test_phase_error_lag_positive():
    ref = ref_train()
    t_ref, error = phase_errors(ref, fb_train(ref, 30.0))
    assert len(t_ref) == len(ref)
    assert error / PS == pytest.approx([30.0] * len(ref), abs=1e-6)


def test_phase_error_lead_negative():
    ref = ref_train()
    _, error = phase_errors(ref, fb_train(ref, -30.0))
    assert error / PS == pytest.approx([-30.0] * len(ref), abs=1e-6)


def test_phase_error_lost_edge():
    ref = ref_train()
    fb = np.delete(fb_train(ref, 30.0), 12)
    t_ref, error = phase_errors(ref, fb)
    assert len(t_ref) == len(ref) - 1
    assert ref[12] not in t_ref
    assert error / PS == pytest.approx([30.0] * (len(ref) - 1), abs=1e-6)


def test_phase_error_too_few_partners():
    ref = ref_train()
    with pytest.raises(MeasureError):
        phase_errors(ref, fb_train(ref, 30.0)[:15])


def test_cycle_counts():
    ref = ref_train(10)
    fb = fb_train(ref, 30.0)
    assert list(cycle_counts(ref, fb)) == [1] * 9
    assert list(cycle_counts(ref, np.delete(fb, 4))) == [1, 1, 1, 1, 0, 1, 1, 1, 1]
    extra = np.sort(np.r_[fb, ref[6] + 2e-9])
    assert list(cycle_counts(ref, extra)) == [1, 1, 1, 1, 1, 1, 2, 1, 1]


# ------------------------------------------------------------------
# Lock decision
# ------------------------------------------------------------------

def test_lock_with_lag():
    ref = ref_train()
    jitter = 0.5 * (-1.0) ** np.arange(len(ref))
    result = lock_decision(ref, fb_train(ref, 30.0 + jitter))
    assert result.locked, result.reason
    assert result.spe_abs_ps == pytest.approx(30.0, abs=1e-6)
    assert result.spread_ps == pytest.approx(1.0, abs=1e-6)
    assert result.drift_ps == pytest.approx(0.0, abs=1e-6)


def test_lock_with_lead():
    ref = ref_train()
    result = lock_decision(ref, fb_train(ref, -12.0))
    assert result.locked, result.reason
    assert result.spe_abs_ps == pytest.approx(12.0, abs=1e-6)


def test_lock_on_the_reference_edge():
    ref = ref_train()
    jitter = 0.2 * (-1.0) ** np.arange(len(ref))
    result = lock_decision(ref, fb_train(ref, jitter))
    assert result.locked, result.reason
    assert result.spe_abs_ps == pytest.approx(0.2, abs=1e-6)


def test_lock_cycle_slip():
    ref = ref_train()
    fb = np.delete(fb_train(ref, 30.0), len(ref) - 5)
    result = lock_decision(ref, fb)
    assert not result.locked
    assert "feedback edges" in result.reason


def test_lock_still_drifting():
    ref = ref_train()
    result = lock_decision(ref, fb_train(ref, 20.0 + 0.5 * np.arange(len(ref))))
    assert not result.locked
    assert result.spread_ps == pytest.approx(3.5, abs=1e-6)
    assert result.drift_ps == pytest.approx(4.0, abs=1e-6)
    assert "drifts" in result.reason


def test_lock_spread_too_wide():
    ref = ref_train()
    jitter = 3.0 * (-1.0) ** np.arange(len(ref))
    result = lock_decision(ref, fb_train(ref, 30.0 + jitter))
    assert not result.locked
    assert result.spread_ps == pytest.approx(6.0, abs=1e-6)


def test_lock_too_few_cycles():
    ref = ref_train(17)
    with pytest.raises(MeasureError):
        lock_decision(ref, fb_train(ref, 30.0))


# ------------------------------------------------------------------
# Power
# ------------------------------------------------------------------

def test_power_from_ngspice():
    data = read_wrdata(SQUARE, t_stop=SQUARE_STOP)
    power = average_power(data["time"], data["i(vsup)"], 0.7, 0.1e-9, 1.05e-9)
    assert power == pytest.approx(70e-6, rel=1e-9)


def test_power_window_between_samples():
    t = np.linspace(0.0, 1e-9, 11)
    current = -1e-3 * (1.0 + t / 1e-9)
    power = average_power(t, current, 0.7, 0.25e-9, 0.75e-9)
    assert power == pytest.approx(0.7 * 1.5e-3, rel=1e-9)


def test_power_sign_and_window():
    t = np.linspace(0.0, 1e-9, 11)
    current = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError):
        average_power(t, -current, 0.7, 0.1e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        average_power(t, current, 0.7, 0.5e-9, 1.2e-9)
    with pytest.raises(MeasureError):
        average_power(t, current, 0.7, -0.1e-9, 0.5e-9)


# ------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------

def test_worst_both_orders():
    assert worst_min([48.9, 50.2]) == 48.9
    assert worst_min([50.2, 48.9]) == 48.9
    assert worst_max([48.9, 50.2]) == 50.2
    assert worst_max([50.2, 48.9]) == 50.2


def test_worst_empty_and_nan():
    for pick in (worst_min, worst_max):
        with pytest.raises(MeasureError):
            pick([])
        with pytest.raises(MeasureError):
            pick([49.0, float("nan"), 50.0])


# ------------------------------------------------------------------
# Settling fit
# ------------------------------------------------------------------

def test_settling_known_tail():
    t = np.arange(40) * REF_PERIOD
    e = 2.5 * PS - 8.0 * PS * np.exp(-t / 60e-9)
    fit = fit_settling(t, e)
    assert fit.final / PS == pytest.approx(2.5, abs=0.01)
    assert fit.amplitude / PS == pytest.approx(-8.0, abs=0.02)
    assert fit.tau == pytest.approx(60e-9, rel=0.01)
    assert fit.remaining / PS == pytest.approx(8.0 * np.exp(-t[-1] / 60e-9), rel=0.02)


def test_settling_sign_of_final():
    t = np.arange(40) * REF_PERIOD
    fit = fit_settling(t, -3.0 * PS + 5.0 * PS * np.exp(-t / 30e-9))
    assert fit.final / PS == pytest.approx(-3.0, abs=0.01)


def test_settling_slow_tail_projects_its_remainder():
    t = np.arange(50) * REF_PERIOD
    e = 1.0 * PS + 4.0 * PS * np.exp(-t / 400e-9)
    fit = fit_settling(t, e)
    assert fit.final / PS == pytest.approx(1.0, abs=0.05)
    assert fit.remaining / PS == pytest.approx(4.0 * np.exp(-t[-1] / 400e-9), rel=0.05)
    assert fit.remaining > 2.0 * PS


def test_settling_needs_points():
    with pytest.raises(MeasureError):
        fit_settling(np.arange(4) * REF_PERIOD, np.zeros(4))
    with pytest.raises(MeasureError):
        fit_settling(np.arange(10) * REF_PERIOD, np.r_[np.zeros(9), np.nan])


def test_settled_lock_known_tail():
    ref = ref_train(60)
    t = ref - ref[0]
    fb = ref + (3.0 - 10.0 * np.exp(-t / 50e-9)) * PS
    result = settled_lock(ref, fb, tail_from=ref[10])
    assert result.locked, result.reason
    assert result.final_ps == pytest.approx(3.0, abs=0.01)
    assert result.tau_ns == pytest.approx(50.0, rel=0.01)


def test_settled_lock_slow_tail_projects_remainder():
    ref = ref_train(60)
    t = ref - ref[0]
    fb = ref + (1.0 + 20.0 * np.exp(-t / 400e-9)) * PS
    result = settled_lock(ref, fb, tail_from=ref[10])
    assert result.locked, result.reason
    assert result.final_ps == pytest.approx(1.0, abs=0.05)
    assert result.remaining_ps > 2.5


def test_settled_lock_bounded_time_constant():
    # a 400 ns tail over 50 cycles is carried to its own final value, and
    # a bound of 600 ns keeps the fit from a pole ten times slower
    ref = ref_train(50)
    t = ref - ref[0]
    fb = ref + (7.0 - 2.5 * np.exp(-t / 400e-9)) * PS
    free = settled_lock(ref, fb, tail_from=ref[10])
    bounded = settled_lock(ref, fb, tail_from=ref[10], tau_max=600e-9)
    assert bounded.locked, bounded.reason
    assert bounded.tau_ns <= 600.0
    assert bounded.final_ps == pytest.approx(7.0, abs=0.05)
    assert free.final_ps == pytest.approx(7.0, abs=0.05)

    fb = ref + (5.0 + 0.0035e-3 * t / 1e-12) * PS
    bounded = settled_lock(ref, fb, tail_from=ref[10], tau_max=600e-9)
    free = settled_lock(ref, fb, tail_from=ref[10])
    assert abs(free.final_ps) > 3 * abs(bounded.final_ps)


def test_settled_lock_still_drifting():
    ref = ref_train(60)
    t = ref - ref[0]
    fb = ref + (1.0 + 0.5 * np.arange(len(ref))) * PS
    result = settled_lock(ref, fb, tail_from=ref[10])
    assert not result.locked
    assert "drifts" in result.reason


def test_settled_lock_tail_not_exponential():
    ref = ref_train(60)
    t = ref - ref[0]
    ringing = np.where(np.arange(len(ref)) < 40, 8.0 * np.sin(2 * np.pi * t / 40e-9), 0.0)
    fb = ref + (1.0 + ringing) * PS
    result = settled_lock(ref, fb, tail_from=ref[10])
    assert not result.locked
    assert "fits an exponential" in result.reason


def test_settled_lock_slip():
    ref = ref_train(60)
    fb = np.delete(ref + 2.0 * PS, 55)
    result = settled_lock(ref, fb, tail_from=ref[10])
    assert not result.locked
    assert "feedback edges" in result.reason


# ---------------------------------------------------------------- reference spur
def spur_edges(amplitude, f_mod=250e6, f0=4.0e9, count=4000, drift=0.0):
    index = np.arange(count)
    ideal = index / f0
    return ideal + amplitude * np.sin(2 * np.pi * f_mod * ideal + 0.3) + drift * ideal ** 2


def test_spur_of_known_modulation():
    amplitude = 0.5e-12
    expected = 20 * np.log10(np.pi * 4.0e9 * amplitude)
    assert reference_spur_dbc(spur_edges(amplitude), 250e6, 0.0) == pytest.approx(expected, abs=0.05)


def test_spur_halves_with_amplitude():
    big = reference_spur_dbc(spur_edges(1e-12), 250e6, 0.0)
    small = reference_spur_dbc(spur_edges(0.5e-12), 250e6, 0.0)
    assert big - small == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_drift_and_other_tones():
    edges = spur_edges(0.2e-12, drift=2e-3)
    edges += 3e-12 * np.sin(2 * np.pi * 37e6 * edges)
    expected = 20 * np.log10(np.pi * 4.0e9 * 0.2e-12)
    assert reference_spur_dbc(edges, 250e6, 0.0) == pytest.approx(expected, abs=1.0)


def test_spur_takes_worst_harmonic():
    edges = spur_edges(0.1e-12)
    edges += 0.4e-12 * np.sin(2 * np.pi * 500e6 * edges)
    expected = 20 * np.log10(np.pi * 4.0e9 * 0.4e-12)
    assert reference_spur_dbc(edges, 250e6, 0.0) == pytest.approx(expected, abs=0.1)


def test_spur_needs_whole_periods():
    with pytest.raises(MeasureError):
        reference_spur_dbc(spur_edges(1e-12, count=40), 250e6, 0.0)
    with pytest.raises(MeasureError):
        reference_spur_dbc(np.arange(10) / 4e9, 250e6, 0.0)


# ---------------------------------------------------------------- regular feedback train
def test_regular_edge_skips_the_divider_start():
    fb = np.array([0.0335, 1.09, 1.49, 5.49, 9.49, 13.49]) * 1e-9
    assert measure.regular_edge(fb, 4.0e-9) == 3


def test_regular_edge_needs_two_equal_periods():
    fb = np.array([1.0, 5.0, 9.0015, 13.0]) * 1e-9
    assert measure.regular_edge(fb, 4.0e-9) is None
    assert measure.regular_edge(fb[:2], 4.0e-9, tolerance=2e-12) is None
    assert measure.regular_edge(fb, 4.0e-9, tolerance=2e-12) == 0


def test_regular_edge_catches_a_halved_period():
    fb = np.arange(6) * 2.0e-9
    assert measure.regular_edge(fb, 4.0e-9) is None
    assert measure.regular_edge(fb, 2.0e-9) == 0


def test_regular_edge_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.regular_edge(np.array([2e-9, 1e-9, 5e-9]), 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.regular_edge(np.array([1e-9, np.nan]), 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.regular_edge(np.array([1e-9, 5e-9]), -4e-9)


def test_clearing_pulses_follow_every_early_edge():
    early = np.array([0.0335, 1.09, 1.49]) * 1e-9
    pulses = measure.clearing_pulses(early, 5.39e-9)
    assert [round(start * 1e12, 1) for start, _ in pulses] == [53.5, 1110.0, 1510.0]
    assert pulses[0][1] == pytest.approx(0.5e-9)
    assert pulses[1][1] == pytest.approx(1.49e-9 - 1.09e-9 - 20e-12 - 40e-12 - 30e-12)
    assert pulses[2][1] == pytest.approx(0.5e-9)
    for (start, width), following in zip(pulses, [1.09e-9, 1.49e-9, 5.39e-9]):
        assert start + width + 40e-12 < following


def test_clearing_pulses_merge_close_edges():
    early = np.array([1.00, 1.05]) * 1e-9
    pulses = measure.clearing_pulses(early, 5.0e-9)
    assert len(pulses) == 1 and pulses[0][0] == pytest.approx(1.07e-9)


def test_clearing_pulses_none_without_early_edges():
    assert measure.clearing_pulses(np.array([]), 1e-9) == []


def test_clearing_pulses_refuse_a_reference_before_the_edges():
    with pytest.raises(measure.MeasureError):
        measure.clearing_pulses(np.array([1e-9, 3e-9]), 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.clearing_pulses(np.array([1e-9]), 1.05e-9)
