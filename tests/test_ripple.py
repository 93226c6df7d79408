# ------------------------------------------------------------------
# test_ripple.py  known-answer cases for the ripple jitter measure
# ------------------------------------------------------------------
import numpy as np
import pytest

from junrail.measure import MeasureError
from junrail.ripple import time_interval_error, tone

F0 = 4.0e9
FM = 50e6
START = 4e-9
STOP = START + 2 / FM
PS = 1e-12


def modulated(deviation_hz, phase=0.0, count=200, first=1e-9):
    """Rising edges of a clock whose frequency is F0 + deviation sin(2 pi FM (t - START) + phase).

    Edge k is where the phase, f0 t - deviation / (2 pi FM) cos(...), reaches
    a whole cycle. The implicit edge times are found by fixed-point steps.
    """
    omega = 2 * np.pi * FM
    cycles = np.arange(count) + first * F0
    times = cycles / F0
    for _ in range(20):
        times = (cycles + deviation_hz / omega * np.cos(omega * (times - START) + phase)) / F0
    return times


def known_pkpk(deviation_hz):
    return 2 * deviation_hz / (2 * np.pi * FM * F0)


# ---------------------------------------------------------------- clean clock
def test_clean_clock_has_no_error():
    result = time_interval_error(modulated(0.0), START, STOP, FM, origin=START)
    assert result.pkpk < 1e-4 * PS
    assert result.frequency == pytest.approx(F0, rel=1e-9)
    assert result.deviation < 1.0


def test_clean_clock_without_ripple_basis():
    result = time_interval_error(modulated(0.0), 1e-9, 4e-9)
    assert result.pkpk < 1e-4 * PS
    assert result.frequency == pytest.approx(F0, rel=1e-9)


# ---------------------------------------------------------------- known modulation
@pytest.mark.parametrize("phase", [0.0, 0.7, np.pi / 2, 2.5, np.pi])
def test_known_peak_to_peak_at_any_phase(phase):
    # 40 MHz peak deviation gives 63.66 ps peak to peak at 50 MHz and 4 GHz.
    result = time_interval_error(modulated(40e6, phase), START, STOP, FM, origin=START)
    assert known_pkpk(40e6) == pytest.approx(63.662 * PS, rel=1e-4)
    assert result.pkpk == pytest.approx(known_pkpk(40e6), rel=0.005)
    assert result.deviation == pytest.approx(40e6, rel=0.005)
    assert result.frequency == pytest.approx(F0, rel=1e-6)


def test_deviation_scales_and_sign_follows_the_supply():
    small = time_interval_error(modulated(10e6), START, STOP, FM, origin=START)
    large = time_interval_error(modulated(20e6), START, STOP, FM, origin=START)
    assert large.pkpk == pytest.approx(2 * small.pkpk, rel=0.01)

    # In phase with a supply sine from START, then in antiphase.
    rising = time_interval_error(modulated(20e6, 0.0), START, STOP, FM, origin=START)
    falling = time_interval_error(modulated(20e6, np.pi), START, STOP, FM, origin=START)
    assert rising.in_phase == pytest.approx(20e6, rel=0.01)
    assert falling.in_phase == pytest.approx(-20e6, rel=0.01)


def test_line_alone_would_misread_the_modulation():
    # Over two whole periods a line fitted alone tilts by the sine, so the
    # ripple basis is what recovers the known figure. At this phase the
    # error is a sine about the window centre, which tilts the line most.
    edges = modulated(40e6, np.pi / 2)
    with_basis = time_interval_error(edges, START, STOP, FM, origin=START)
    line_only = time_interval_error(edges, START, STOP)
    assert with_basis.pkpk == pytest.approx(known_pkpk(40e6), rel=0.005)
    assert abs(line_only.pkpk / known_pkpk(40e6) - 1) > 0.05


# ---------------------------------------------------------------- bad input
def test_window_must_hold_whole_ripple_periods():
    with pytest.raises(MeasureError, match="whole periods"):
        time_interval_error(modulated(10e6), START, STOP - 3e-9, FM, origin=START)


def test_lost_edge_fails():
    edges = np.delete(modulated(10e6), 100)
    with pytest.raises(MeasureError, match="lost or extra"):
        time_interval_error(edges, START, STOP, FM, origin=START)


def test_truncated_train_fails():
    edges = modulated(10e6)
    with pytest.raises(MeasureError, match="do not cover"):
        time_interval_error(edges[edges < STOP - 1e-9], START, STOP, FM, origin=START)


@pytest.mark.parametrize("edges", [[], [1e-9, np.nan, 2e-9], [2e-9, 1e-9, 3e-9], np.zeros((3, 2))])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        time_interval_error(edges, START, STOP, FM, origin=START)


# ---------------------------------------------------------------- tone
def test_tone_amplitude_and_phase():
    time = np.sort(np.concatenate((np.linspace(0, 50e-9, 3001), np.linspace(10e-9, 11e-9, 500)[1:-1])))
    value = 0.35 + 0.004 * np.sin(2 * np.pi * FM * (time - START) + np.radians(30))
    amplitude, phase = tone(time, value, START, STOP, FM, origin=START)
    assert amplitude == pytest.approx(0.004, rel=1e-3)
    assert phase == pytest.approx(30.0, abs=0.2)

    amplitude, phase = tone(time, -value, START, STOP, FM, origin=START)
    assert phase == pytest.approx(-150.0, abs=0.2)


def test_tone_outside_data_fails():
    time = np.linspace(0, 20e-9, 100)
    with pytest.raises(MeasureError, match="outside"):
        tone(time, np.zeros_like(time), START, STOP, FM)
