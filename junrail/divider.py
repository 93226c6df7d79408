# ------------------------------------------------------------------
# divider.py  edge counts of the feedback divider
# ------------------------------------------------------------------
import numpy as np

from junrail import measure
from junrail.measure import MeasureError

RATIOS = {0: 12, 1: 14, 2: 16, 3: 18}


def ratio(code):
    """vco_clk periods in one fb period for a div_sel code."""
    if code not in RATIOS:
        raise MeasureError(f"div_sel {code!r} is not one of {sorted(RATIOS)}")
    return RATIOS[code]


def _train(edges, name):
    return measure._edges(edges, name)


# ---------------------------------------------------------------- counts
def period_counts(clock_edges, fb_edges):
    """Rising clock edges in each fb period [fb_k, fb_k+1).

    Fewer than two fb edges give no period and an empty array, so that a
    stopped divider reaches the count check rather than ending the bench.
    """
    clock = _train(clock_edges, "clock edges")
    fb = _train(fb_edges, "feedback edges")
    if len(fb) < 2:
        return np.zeros(0, dtype=int)
    if len(clock) < 2:
        raise MeasureError(f"{len(clock)} clock edges cannot span {len(fb) - 1} fb periods")

    # Every fb edge trails the clock edge that caused it, so the clock
    # train must start before the first fb edge and may end at most one
    # clock period before the last.
    spacing = float(np.median(np.diff(clock)))
    if clock[0] >= fb[0]:
        raise MeasureError(f"first fb edge at {fb[0]:.6e} s precedes the clock train")
    if fb[-1] - clock[-1] > spacing:
        raise MeasureError(f"last fb edge at {fb[-1]:.6e} s lies beyond the clock train")
    return np.diff(np.searchsorted(clock, fb, side="left")).astype(int)


def settled_counts(clock_edges, fb_edges, settle):
    """Counts of the whole fb periods that start at or after settle."""
    fb = _train(fb_edges, "feedback edges")
    return period_counts(clock_edges, fb[fb >= settle])


def count_errors(counts, expected, required):
    """fb periods with a wrong count, where each period short of required counts as wrong."""
    if required < 1:
        raise MeasureError(f"at least one fb period must be required, not {required}")
    counts = np.asarray(counts)
    if counts.ndim != 1:
        raise MeasureError("counts must be a 1-D array")
    wrong = int(np.count_nonzero(counts != expected))
    return wrong + max(0, required - len(counts))
