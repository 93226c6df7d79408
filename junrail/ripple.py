# ------------------------------------------------------------------
# ripple.py  time interval error of a clock under supply ripple
# ------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from junrail.measure import MeasureError

MIN_EDGES_PER_RIPPLE = 8
# An interval this far from the median period means a lost or extra edge.
PERIOD_SPREAD = 0.4


@dataclass
class Tie:
    tie: np.ndarray         # s, each edge against the ideal clock
    times: np.ndarray       # s, the edges in the window
    pkpk: float             # s
    rms: float              # s
    frequency: float        # Hz, of the ideal clock
    deviation: float        # Hz, peak, at the ripple frequency
    in_phase: float         # Hz, signed part of the deviation that rises with the supply


def _train(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError("edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edges hold a NaN or an infinite value")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must increase strictly")
    return edges


def window(edges, start, stop):
    """The edges in [start, stop], which must cover it to within one period at each end."""
    edges = _train(edges)
    if not stop > start:
        raise MeasureError(f"window {start:.6e} to {stop:.6e} s is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges in {start:.6e} to {stop:.6e} s, at least 3 needed")

    # lost or extra edges
    intervals = np.diff(inside)
    median = float(np.median(intervals))
    odd = np.abs(intervals / median - 1) > PERIOD_SPREAD
    if np.any(odd):
        where = inside[int(np.argmax(odd))]
        raise MeasureError(f"edge interval near {where:.6e} s is {intervals[np.argmax(odd)]:.4e} s "
                           f"against a median of {median:.4e} s: an edge is lost or extra")
    if inside[0] - start > 1.5 * median or stop - inside[-1] > 1.5 * median:
        raise MeasureError(f"edges span {inside[0]:.6e} to {inside[-1]:.6e} s and do not cover "
                           f"the window {start:.6e} to {stop:.6e} s")
    return inside


def time_interval_error(edges, start, stop, ripple_hz=None, origin=0.0):
    """Each edge against an ideal clock fitted by least squares on the edge index.

    With ripple_hz, a sinusoid at that frequency (phase zero at origin) is
    fitted with the clock and stays in the error. The window must then
    hold whole ripple periods. A line fitted alone to whole periods of a
    sinusoid is tilted by it, by up to half its amplitude at the ends of
    a two-period window, so the ideal clock would not have the mean
    frequency.
    """
    times = window(edges, start, stop)
    index = np.arange(len(times), dtype=float)
    columns = [np.ones_like(index), index]

    if ripple_hz is not None:
        cycles = (stop - start) * ripple_hz
        if not ripple_hz > 0 or cycles < 1 - 1e-6 or abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"window of {stop - start:.6e} s is not whole periods of {ripple_hz:.6e} Hz")
        if len(times) < MIN_EDGES_PER_RIPPLE * round(cycles):
            raise MeasureError(f"{len(times)} edges over {round(cycles)} ripple periods, "
                               f"at least {MIN_EDGES_PER_RIPPLE} a period needed")
        angle = 2 * np.pi * ripple_hz * (times - origin)
        columns += [np.sin(angle), np.cos(angle)]

    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, times, rcond=None)
    offset, period = coefficients[:2]
    if not period > 0:
        raise MeasureError(f"fitted period of {period:.4e} s is not positive")
    tie = times - (offset + period * index)
    frequency = 1 / period

    # Edge k comes x_k late, so the phase in cycles is behind by f x and
    # the frequency deviation is -f dx/dt.
    deviation, in_phase = 0.0, 0.0
    if ripple_hz is not None:
        sine, cosine = coefficients[2:]
        omega = 2 * np.pi * ripple_hz
        deviation = float(frequency * omega * np.hypot(sine, cosine))
        in_phase = float(frequency * omega * cosine)

    return Tie(tie=tie, times=times, pkpk=float(np.ptp(tie)), rms=float(np.sqrt(np.mean(tie ** 2))),
               frequency=float(frequency), deviation=deviation, in_phase=in_phase)


def tone(time, value, start, stop, hz, origin=0.0, points_per_period=64):
    """Amplitude and phase (degrees, against a sine from origin) of a waveform at hz over whole periods.

    The waveform is resampled on a uniform grid, because the simulator's
    time steps crowd around the clock edges.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly and every value must be finite")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6e} to {stop:.6e} s lies outside the data, {time[0]:.6e} to {time[-1]:.6e} s")
    cycles = (stop - start) * hz
    if not hz > 0 or cycles < 1 - 1e-6 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"window of {stop - start:.6e} s is not whole periods of {hz:.6e} Hz")

    grid = start + (stop - start) * np.arange(points_per_period * round(cycles)) / (points_per_period * round(cycles))
    angle = 2 * np.pi * hz * (grid - origin)
    basis = np.column_stack((np.ones_like(grid), np.sin(angle), np.cos(angle)))
    (_, sine, cosine), *_ = np.linalg.lstsq(basis, np.interp(grid, time, value), rcond=None)
    return float(np.hypot(sine, cosine)), float(np.degrees(np.arctan2(cosine, sine)))
