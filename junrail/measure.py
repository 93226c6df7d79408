# ------------------------------------------------------------------
# measure.py  waveform extractors for the Junrail benches
# ------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or edge train that cannot give a trustworthy figure."""


# ------------------------------------------------------------------
# Reading ngspice wrdata
# ------------------------------------------------------------------

TRUNCATION_TOLERANCE = 1e-3


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_rows(path, body, width, first_line):
    # line by line, to name the bad row
    rows = []
    for number, line in enumerate(body, start=first_line):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: row has {len(fields)} values, header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: row is not numeric") from None
    return np.array(rows, dtype=float).reshape(-1, width)


def read_wrdata(path, t_stop=None, scale="time"):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file is missing")
    with path.open() as handle:
        lines = handle.read().splitlines()

    # header
    body_start = 0
    while body_start < len(lines) and not lines[body_start].strip():
        body_start += 1
    if body_start == len(lines):
        raise MeasureError(f"{path}: waveform file is empty")
    names = lines[body_start].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: header is missing (set wr_vecnames)")
    if names[0] != scale or len(names) < 2:
        raise MeasureError(f"{path}: header must start with '{scale}' and name one vector or more")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a vector name")

    # rows
    body = lines[body_start + 1:]
    data = None
    if any(line.strip() for line in body):
        try:
            data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
        except ValueError:
            data = None
    if data is None or data.shape[1] != len(names):
        data = _parse_rows(path, body, len(names), body_start + 2)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds a NaN or an infinite value")

    # time order
    # ngspice can write a breakpoint twice, so a repeated time is dropped
    # and only a step back in time is an error.
    if len(data) >= 2:
        step = np.diff(data[:, 0])
        if np.any(step < 0):
            back = int(np.argmax(step < 0)) + 1
            raise MeasureError(f"{path}: time goes back at {data[back, 0]:.6e} s")
        data = data[np.concatenate(([True], step > 0))]
    if len(data) < 3:
        raise MeasureError(f"{path}: {len(data)} time points, at least 3 needed")

    if t_stop is not None and data[-1, 0] < t_stop * (1.0 - TRUNCATION_TOLERANCE):
        raise MeasureError(f"{path}: run ends at {data[-1, 0]:.6e} s, before {t_stop:.6e} s")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# ------------------------------------------------------------------
# Crossings and edge trains
# ------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasureError("waveform needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a NaN or an infinite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase strictly")
    return t, v


def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} hold a NaN or an infinite value")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must increase strictly")
    return edges


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    t, v = _waveform(t, v)

    # A sample exactly at the level counts as high. Rises and falls then
    # alternate even where a sample lands on the level.
    high = v >= level
    rise = ~high[:-1] & high[1:]
    fall = high[:-1] & ~high[1:]
    if edge == "rise":
        index = np.flatnonzero(rise)
    elif edge == "fall":
        index = np.flatnonzero(fall)
    else:
        index = np.flatnonzero(rise | fall)

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    """Intervals between successive edges, in seconds."""
    edges = _edges(edges)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges give no period")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency of a rising-edge train, in hertz."""
    edges = _edges(edges)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges, at least 3 needed for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------
# Duty cycle and pulse widths
# ------------------------------------------------------------------

def _merge(rises, falls):
    rises = _edges(rises, "rising edges")
    falls = _edges(falls, "falling edges")
    times = np.concatenate((rises, falls))
    is_rise = np.concatenate((np.ones(len(rises), bool), np.zeros(len(falls), bool)))
    order = np.lexsort((~is_rise, times))
    times, is_rise = times[order], is_rise[order]
    if np.any(is_rise[1:] == is_rise[:-1]):
        where = times[int(np.argmax(is_rise[1:] == is_rise[:-1])) + 1]
        raise MeasureError(f"rising and falling edges do not alternate near {where:.6e} s")
    return times, is_rise


def duty_from_edges(rises, falls):
    """High time over period for each rise-to-rise period."""
    times, is_rise = _merge(rises, falls)
    start = np.flatnonzero(is_rise)
    start = start[start + 2 < len(times)]
    if len(start) == 0:
        raise MeasureError("no complete period between two rising edges")
    return (times[start + 1] - times[start]) / (times[start + 2] - times[start])


def widths_from_edges(rises, falls):
    """Widths of every complete high and low pulse, in seconds."""
    times, is_rise = _merge(rises, falls)
    if len(times) < 2:
        raise MeasureError("no complete pulse")
    widths = np.diff(times)
    starts_high = is_rise[:-1]
    return widths[starts_high], widths[~starts_high]


def duty_cycles(t, v, level):
    """Duty cycle of each complete period of a waveform, as a fraction."""
    return duty_from_edges(crossings(t, v, level, "rise"), crossings(t, v, level, "fall"))


def pulse_widths(t, v, level):
    """High and low pulse widths of a waveform, in seconds."""
    return widths_from_edges(crossings(t, v, level, "rise"), crossings(t, v, level, "fall"))


# ------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference time for each partnered reference edge."""
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    if len(ref) < 2:
        raise MeasureError("at least 2 reference edges needed for a period")
    if len(fb) == 0:
        raise MeasureError("no feedback edge")
    half_period = 0.5 * np.median(np.diff(ref))

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    error = fb[nearest] - ref

    partnered = np.abs(error) < half_period
    if 2 * np.count_nonzero(partnered) < len(ref):
        raise MeasureError(f"only {np.count_nonzero(partnered)} of {len(ref)} reference edges have a feedback edge within half a period")
    return ref[partnered], error[partnered]


def regular_edge(fb_edges, period, tolerance=1e-12, least_gap=1e-9, periods_needed=2):
    """Index of the first feedback edge that starts a regular train.

    The edge must be followed by periods_needed periods that each equal
    period within tolerance, and lie at least least_gap after the edge
    before it, so that a clearing pulse fits between them. Returns None
    when the train holds no such edge yet.
    """
    fb = _edges(fb_edges, "feedback edges")
    if not period > 0 or not tolerance > 0:
        raise MeasureError(f"period {period!r} and tolerance {tolerance!r} must be positive")
    gaps = np.diff(fb)
    for index in range(len(fb) - periods_needed):
        following = gaps[index:index + periods_needed]
        if np.all(np.abs(following - period) <= tolerance) and (index == 0 or gaps[index - 1] >= least_gap):
            return index
    return None


def clearing_pulses(early_edges, first_reference, after=20e-12, width=0.5e-9, edge=20e-12, least_width=60e-12):
    """Start and width of one reference pulse after each early feedback edge.

    A feedback edge fires the detector's DN half, which only a reference
    edge clears. Each pulse starts after the edge and ends, with its fall,
    before the next early edge or the first periodic reference edge. An
    edge followed by another within the room of one pulse needs none,
    because the later pulse clears both.
    """
    early = _edges(early_edges, "early feedback edges")
    if len(early) and not first_reference > early[-1]:
        raise MeasureError(f"first reference edge at {first_reference:.4e} s is not after the early edges")
    pulses = []
    for index, time in enumerate(early):
        following = early[index + 1] if index + 1 < len(early) else first_reference
        room = following - time - after - 2 * edge - least_width / 2
        if room < least_width:
            if index + 1 == len(early):
                raise MeasureError(f"the early feedback edge at {time:.4e} s leaves no room before the reference")
            continue
        pulses.append((time + after, min(width, room)))
    return pulses


def cycle_counts(ref_edges, fb_edges):
    """Feedback edges in each reference cycle [ref_k, ref_k+1)."""
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    return np.diff(np.searchsorted(fb, ref, side="left")).astype(int)


@dataclass
class LockResult:
    locked: bool
    spe_abs_ps: float
    drift_ps: float
    spread_ps: float
    reason: str


def lock_decision(ref_edges, fb_edges, window_cycles=8, windows=2, settle_ps=5.0):
    """Judge lock from the last windows of reference cycles."""
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    if window_cycles < 2 or windows < 2:
        raise MeasureError("lock needs at least 2 windows of at least 2 cycles")
    cycles = window_cycles * windows

    # Count over cycles centred on each reference edge, not [ref_k, ref_k+1).
    # In lock the feedback edge sits near the reference edge, and a
    # fraction of a picosecond of jitter would move it between adjacent
    # cycles and read as a slip.
    centre = ref[1:-1]
    if len(centre) < cycles:
        raise MeasureError(f"{len(centre)} complete reference cycles, {cycles} needed for {windows} windows of {window_cycles}")
    boundary = 0.5 * (ref[:-1] + ref[1:])
    index = np.searchsorted(fb, boundary, side="left")
    counts = np.diff(index)[-cycles:]
    centre = centre[-cycles:]
    partner = np.clip(index[:-1][-cycles:], 0, max(len(fb) - 1, 0))

    # phase error per window
    error_ps = np.full(cycles, np.nan)
    single = counts == 1
    error_ps[single] = (fb[partner[single]] - centre[single]) * 1e12
    last = error_ps[-window_cycles:]
    previous = error_ps[-2 * window_cycles:-window_cycles]
    spe_abs_ps = float(np.mean(np.abs(last)))
    spread_ps = float(np.ptp(last))
    drift_ps = float(abs(np.mean(last) - np.mean(previous)))

    # verdict
    if not np.all(single):
        slip = int(np.argmax(~single))
        reason = f"reference cycle at {centre[slip]:.6e} s holds {counts[slip]} feedback edges"
        return LockResult(False, spe_abs_ps, drift_ps, spread_ps, reason)
    if spread_ps > settle_ps:
        reason = f"phase error spreads {spread_ps:.3f} ps over the last window, limit {settle_ps:g} ps"
        return LockResult(False, spe_abs_ps, drift_ps, spread_ps, reason)
    if drift_ps > settle_ps / 2:
        reason = f"phase error drifts {drift_ps:.3f} ps between the last two windows, limit {settle_ps / 2:g} ps"
        return LockResult(False, spe_abs_ps, drift_ps, spread_ps, reason)
    return LockResult(True, spe_abs_ps, drift_ps, spread_ps, "locked")


# ------------------------------------------------------------------
# Power and worst case
# ------------------------------------------------------------------

def average_power(t, i_supply, vdd, t_from, t_to, drawn=True):
    """Mean power drawn from a supply source over [t_from, t_to], in watts.

    drawn=False accepts a mean of zero or below, which a block that draws
    next to nothing can give over a few cycles.
    """
    t, i_supply = _waveform(t, i_supply)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"power window {t_from:.6e} to {t_to:.6e} s lies outside the data, {t[0]:.6e} to {t[-1]:.6e} s")

    # ngspice gives a supplying source a negative current
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    power = -vdd * np.interp(times, t, i_supply)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times))
    mean = energy / (t_to - t_from)

    if not np.isfinite(mean) or (drawn and mean <= 0):
        raise MeasureError(f"supply power is {mean:.6e} W, not positive (check the probe and its sign)")
    return float(mean)


def _values(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no value to pick a worst case from")
    if np.any(np.isnan(values)):
        raise MeasureError("a NaN among the values")
    return values


def worst_min(values):
    """Smallest of a non-empty sequence."""
    return float(np.min(_values(values)))


def worst_max(values):
    """Largest of a non-empty sequence."""
    return float(np.max(_values(values)))


# ------------------------------------------------------------------
# Settling fit
# ------------------------------------------------------------------

@dataclass
class Settling:
    final: float
    amplitude: float
    tau: float
    remaining: float
    residual: float


def _exponential_fit(t, e, tau):
    basis = np.column_stack((np.ones_like(t), np.exp(-(t - t[0]) / tau)))
    coefficients, *_ = np.linalg.lstsq(basis, e, rcond=None)
    residual = float(np.sqrt(np.mean((e - basis @ coefficients) ** 2)))
    return coefficients, residual


def fit_settling(t, e, tau_min=1e-9, tau_max=20e-6):
    """Fit e(t) = final + amplitude exp(-(t - t0) / tau) to a settling tail.

    remaining is |e(t_end) - final| on the fitted curve, the error still to
    come after the last sample. tau is searched on a log grid and then
    refined, with final and amplitude solved by least squares at each tau.
    """
    t, e = _waveform(t, e)
    if len(t) < 6:
        raise MeasureError(f"{len(t)} points are too few to fit a settling tail")
    taus = np.geomspace(tau_min, tau_max, 121)
    residuals = [_exponential_fit(t, e, tau)[1] for tau in taus]
    best = int(np.argmin(residuals))

    # golden-section refinement in log tau
    low, high = np.log(taus[max(best - 1, 0)]), np.log(taus[min(best + 1, len(taus) - 1)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _exponential_fit(t, e, np.exp(left))[1] <= _exponential_fit(t, e, np.exp(right))[1]:
            high = right
        else:
            low = left
    tau = float(np.exp(0.5 * (low + high)))
    (final, amplitude), residual = _exponential_fit(t, e, tau)
    remaining = abs(amplitude) * np.exp(-(t[-1] - t[0]) / tau)
    return Settling(float(final), float(amplitude), tau, float(remaining), residual)


@dataclass
class SettledLock:
    locked: bool
    final_ps: float
    remaining_ps: float
    tau_ns: float
    residual_ps: float
    reason: str


def settled_lock(ref_edges, fb_edges, tail_from, window_cycles=8, settle_ps=5.0, fit_ps=2.5, tau_max=20e-6):
    """Lock judged by the last windows of reference cycles, and the settled error by a fit.

    lock_decision judges the last two windows (exact counts, spread and
    drift). The phase error from tail_from on is fitted with fit_settling,
    whose final value is the settled phase error, and the fit must leave
    at most fit_ps rms. The error the fit projects still to come is given,
    not judged: a slow tail from the replica pole can leave several
    picoseconds after a loop has locked. tau_max bounds the fitted time
    constant, so that a tail much shorter than the loop's slowest mode is
    not carried out along a pole that the loop does not have.
    """
    decision = lock_decision(ref_edges, fb_edges, window_cycles=window_cycles, settle_ps=settle_ps)
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    times, errors = phase_errors(ref, fb)
    tail = times >= tail_from
    fit = fit_settling(times[tail], errors[tail], tau_max=tau_max)
    result = dict(final_ps=fit.final * 1e12, remaining_ps=fit.remaining * 1e12, tau_ns=fit.tau * 1e9,
                  residual_ps=fit.residual * 1e12)
    if not decision.locked:
        return SettledLock(False, reason=decision.reason, **result)
    if fit.residual * 1e12 > fit_ps:
        return SettledLock(False, reason=f"the tail fits an exponential only to {fit.residual * 1e12:.3f} ps rms", **result)
    return SettledLock(True, reason="locked", **result)


# ---------------------------------------------------------------- reference spur
def reference_spur_dbc(edges, f_ref, t_from, harmonics=3):
    """Largest reference-spur pair of a clock, in dBc, from its rising edges.

    The time error of every edge against a straight line, with a quadratic
    removed for the remaining drift, is projected on the reference frequency
    and its first harmonics over whole reference periods from t_from. A
    periodic time error of amplitude A at f_m gives sidebands of pi f0 A,
    relative to the carrier, on either side.
    """
    edges = _edges(edges, "clock edges")
    edges = edges[edges >= t_from]
    periods = int(np.floor((edges[-1] - edges[0]) * f_ref)) if len(edges) >= 2 else 0
    if periods < 4:
        raise MeasureError(f"{periods} whole reference periods of clock edges after t_from, at least 4 needed")
    edges = edges[edges <= edges[0] + periods / f_ref]
    index = np.arange(len(edges))
    f0 = (len(edges) - 1) / (edges[-1] - edges[0])

    # time error against the fitted line and drift
    fit = np.polyfit(index, edges, 2)
    error = edges - np.polyval(fit, index)

    worst = 0.0
    for harmonic in range(1, harmonics + 1):
        phasor = 2 * np.mean(error * np.exp(-2j * np.pi * harmonic * f_ref * edges))
        worst = max(worst, np.pi * f0 * abs(phasor))
    if worst <= 0:
        raise MeasureError("the clock edges carry no time error at all, which no simulation gives")
    return 20 * np.log10(worst)
