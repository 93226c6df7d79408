# ------------------------------------------------------------------
# test_divider.py  known-answer cases for the fb edge counts
# ------------------------------------------------------------------
import numpy as np
import pytest

from junrail.divider import count_errors, period_counts, ratio, settled_counts
from junrail.measure import MeasureError

PERIOD = 250e-12
DELAY = 40e-12


def trains(n, periods, start=3, drop=()):
    """A clock train and an fb train that trails every n-th clock edge by DELAY."""
    clock = 50e-12 + PERIOD * np.arange(start + n * periods + 2)
    fb = np.array([clock[start + n * k] + DELAY for k in range(periods + 1) if k not in drop])
    return clock, fb


# ---------------------------------------------------------------- exact counts
@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_every_ratio_counts_exactly(code):
    n = ratio(code)
    clock, fb = trains(n, 6)
    counts = period_counts(clock, fb)
    assert counts.tolist() == [n] * 6
    assert count_errors(counts, n, 6) == 0


def test_ratios():
    assert [ratio(code) for code in range(4)] == [12, 14, 16, 18]
    with pytest.raises(MeasureError):
        ratio(4)


def test_fb_edge_on_the_clock_edge_counts_once():
    clock = np.arange(40) * PERIOD + PERIOD
    fb = clock[[2, 14, 26]]
    assert period_counts(clock, fb).tolist() == [12, 12]


def test_settled_counts_skip_the_start():
    clock, fb = trains(18, 7)
    early = np.concatenate(([clock[1] + DELAY], fb))
    counts = settled_counts(clock, early, fb[0] - PERIOD / 2)
    assert counts.tolist() == [18] * 7


# ---------------------------------------------------------------- wrong counts
def test_missing_fb_edge():
    clock, fb = trains(16, 7, drop=(3,))
    counts = period_counts(clock, fb)
    assert counts.tolist() == [16, 16, 32, 16, 16, 16]
    assert count_errors(counts, 16, 6) == 1


@pytest.mark.parametrize("shift", [-1, 1])
def test_count_off_by_one_either_way(shift):
    clock, fb = trains(14, 6)
    fb[3] += shift * PERIOD
    counts = period_counts(clock, fb)
    assert counts.tolist() == [14, 14, 14 + shift, 14 - shift, 14, 14]
    assert count_errors(counts, 14, 6) == 2


def test_short_train_counts_missing_periods_as_wrong():
    clock, fb = trains(12, 4)
    assert count_errors(period_counts(clock, fb), 12, 6) == 2


def test_stopped_divider_counts_every_period_wrong():
    clock, fb = trains(12, 6)
    counts = period_counts(clock, fb[:1])
    assert len(counts) == 0
    assert count_errors(counts, 12, 6) == 6


# ---------------------------------------------------------------- garbled input
@pytest.mark.parametrize("garble", ["nan", "backwards", "repeat", "two_d"])
def test_garbled_fb_train_fails(garble):
    clock, fb = trains(12, 6)
    if garble == "nan":
        fb[2] = np.nan
    elif garble == "backwards":
        fb = fb[::-1]
    elif garble == "repeat":
        fb[3] = fb[2]
    else:
        fb = fb.reshape(1, -1)
    with pytest.raises(MeasureError):
        period_counts(clock, fb)


def test_garbled_clock_train_fails():
    clock, fb = trains(12, 6)
    clock[5] = np.inf
    with pytest.raises(MeasureError):
        period_counts(clock, fb)


def test_fb_outside_the_clock_train_fails():
    clock, fb = trains(12, 6)
    with pytest.raises(MeasureError):
        period_counts(clock[5:], fb)
    with pytest.raises(MeasureError):
        period_counts(clock[:40], fb)


def test_count_check_needs_a_required_period():
    with pytest.raises(MeasureError):
        count_errors([12, 12], 12, 0)
