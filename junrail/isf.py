# ------------------------------------------------------------------
# isf.py  impulse sensitivity of a ring node from charge kicks
# ------------------------------------------------------------------
import numpy as np

from junrail.measure import MeasureError, _edges

# Edges this many periods after a kick are taken as settled.
SETTLE_PERIODS = 1.5


def kick_times(start, period, count, spacing_periods):
    """Kick instants that step through the cycle, one every spacing_periods."""
    if count < 2 or period <= 0 or spacing_periods <= SETTLE_PERIODS + 1:
        raise MeasureError("kicks need a count of 2 or more and a spacing over the settling time")
    return start + period * spacing_periods * np.arange(count)


def kick_charges(count, charge):
    """Alternating signs, so the kicks carry no average current into the node."""
    return charge * (-1.0) ** np.arange(count)


def kick_pwl(times, charges, width):
    """PWL points of a current source that puts the given charge at each time."""
    charges = np.broadcast_to(np.asarray(charges, float), np.shape(times))
    if np.any(charges == 0) or width <= 0:
        raise MeasureError("kick charges must be non-zero and the width positive")
    ramp = width / 8
    points = ["0 0"]
    for time, charge in zip(times, charges):
        current = charge / (width - ramp)
        points += [f"{time:.6e} 0", f"{time + ramp:.6e} {current:.6e}",
                   f"{time + width - ramp:.6e} {current:.6e}", f"{time + width:.6e} 0"]
    return " ".join(points)


def isf_from_edges(edges, kicks, period, charges):
    """Phase position and sensitivity (rad/C) of every kick.

    edges are the rising crossings of the kicked node and period a first
    guess of its period. The settled edges between kicks give one phase
    offset a segment and one common period, by least squares, so an error
    in the guess does not pile up from kick to kick. An advance (earlier
    edges) is a positive phase change. The position x is the kick's time
    after the last rising edge, as a share of a period.
    """
    edges = _edges(edges, "rising edges")
    kicks = _edges(kicks, "kick times")
    charges = np.broadcast_to(np.asarray(charges, float), kicks.shape)
    if period <= 0 or np.any(charges == 0):
        raise MeasureError("period must be positive and the charges non-zero")
    if np.any(np.diff(kicks) < (SETTLE_PERIODS + 1) * period):
        raise MeasureError("kicks closer than the settling time")

    # settled edges of each segment: before the first kick, then after each
    segments = []
    for index in range(len(kicks) + 1):
        since = kicks[index - 1] + SETTLE_PERIODS * period if index else kicks[0] - 2.2 * period
        until = kicks[index] if index < len(kicks) else np.inf
        chosen = edges[(edges > since) & (edges < until)]
        if len(chosen) == 0:
            raise MeasureError(f"no settled edge between kick {index} and the next")
        segments.append(chosen)

    # e = offset(segment) + n T
    rows = sum(len(chosen) for chosen in segments)
    design = np.zeros((rows, len(segments) + 1))
    times = np.zeros(rows)
    row = 0
    for index, chosen in enumerate(segments):
        for edge in chosen:
            design[row, index] = 1.0
            design[row, -1] = np.round((edge - edges[0]) / period)
            times[row] = edge
            row += 1
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("too few settled edges to fit the period")
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    offsets, fitted = solution[:-1], solution[-1]

    positions = np.array([((kick - edges[edges < kick][-1]) / fitted) % 1.0 for kick in kicks])
    sensitivities = -2 * np.pi * np.diff(offsets) / fitted / charges
    order = np.argsort(positions)
    return positions[order], sensitivities[order]


def fourier_fit(x, gamma, harmonics=6):
    """Periodic least-squares fit of gamma(x); returns a callable and the rms residual share."""
    x = np.asarray(x, float)
    gamma = np.asarray(gamma, float)
    if len(x) < 2 * harmonics + 3:
        raise MeasureError(f"{len(x)} kicks are too few for {harmonics} harmonics")

    def basis(points):
        points = np.asarray(points, float)
        columns = [np.ones_like(points)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * order * points), np.sin(2 * np.pi * order * points)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(x), gamma, rcond=None)
    residual = float(np.std(gamma - basis(x) @ coefficients) / np.std(gamma))
    return (lambda points: basis(points) @ coefficients), residual
