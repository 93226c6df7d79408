# ------------------------------------------------------------------
# duty.py  decks and measurements of the duty-cycle bench
# ------------------------------------------------------------------
import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from junrail import blocks, decks, spice
from junrail.measure import MeasureError, crossings, duty_from_edges

PHASE_NODES = [f"v({phase})" for phase in blocks.PHASES]
HELD_NODES = ["v(clk)"] + PHASE_NODES
OPERATING_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")


@dataclass
class HeldRun:
    band: int
    nbias: float
    nfix: float
    pbias: float
    stop_ns: float
    dcc: tuple
    presets: tuple = ()


# ---------------------------------------------------------------- measurements
def settled_duty(time, value, level, start):
    """Mean duty cycle over the whole periods that begin at or after start, and their count."""
    _, duty = period_duties(time, value, level, start)
    return float(np.mean(duty)), len(duty)


def pooled_frequency(wave, nodes, level, start, min_periods=4):
    """One frequency from the rising and falling edges of several nodes after start."""
    periods, span = 0, 0.0
    for node in nodes:
        if node not in wave:
            raise MeasureError(f"no column {node}")
        for edge in ("rise", "fall"):
            edges = crossings(wave["time"], wave[node], level, edge)
            edges = edges[edges >= start]
            if len(edges) >= 2:
                periods += len(edges) - 1
                span += edges[-1] - edges[0]
    if periods < min_periods:
        raise MeasureError(f"{periods} periods after {start:.3e} s, at least {min_periods} needed")
    return periods / span


def spread(values):
    """Sample standard deviation, with n - 1."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasureError(f"{values.size} values give no spread")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a NaN or an infinite value among the values")
    return float(np.std(values, ddof=1))


def read_operating_point(path, needed=("pbias", "nfix")):
    """Node voltages of a 'print all' listing, by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: operating point listing is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = OPERATING_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: value is not numeric") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        # branch currents and device-internal nodes are no use as starting values
        if "#" in name or name.startswith("i("):
            continue
        values[name] = value
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def nodeset(values, per_line=8):
    names = sorted(values)
    return "\n".join(".nodeset " + " ".join(f"v({name})={values[name]:.6f}" for name in names[k:k + per_line])
                     for k in range(0, len(names), per_line))


# ---------------------------------------------------------------- starting values
# Phases that blocks.ring_start holds during each operating point.
RING_LEVELS = (0, 1, 0, 1, 0)
BUFFER_NODES = ("xbuffer.first", "xbuffer.second", "xbuffer.third", "clk")
START_NODES = ("xring.", "xbuffer.", "xcorrector.", "clk", "dcc")


def held_levels(vdd):
    """Logic levels of out_buffer and the ring's dummy loads under the held phases."""
    phases = dict(zip(blocks.PHASES, (vdd * level for level in RING_LEVELS)))
    values = {f"xring.dl{k}": vdd - phases[f"ph{k}"] for k in range(1, len(blocks.PHASES))}
    level = phases["ph0"]
    for net in BUFFER_NODES:
        level = vdd - level
        values[net] = level
    return values


def initial_solution(path, prefixes=START_NODES):
    """Node voltages of the first 'Initial Transient Solution' table in an ngspice log, by name prefix.

    An empty prefix keeps every node.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: log is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        first = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise MeasureError(f"{path}: no initial transient solution") from None
    rows = iter(lines[first + 1:])
    for line in rows:
        if line.split()[:1] == ["----"]:
            break
    else:
        raise MeasureError(f"{path}: initial transient solution has no table")
    values = {}
    for line in rows:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            raise MeasureError(f"{path}: '{line.strip()}' is not a 'node value' row")
        name = words[0].lower()
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: value of {name} is not numeric") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        if name.startswith(prefixes) and "#" not in name:
            values[name] = value
    if not values:
        raise MeasureError(f"{path}: initial transient solution holds no node starting {' or '.join(prefixes)}")
    return values


def check_start(path, vdd, ignore=(), margin=0.1):
    """Fail when the first transient solution puts a node outside the rails, nodes set by .ic aside.

    gmin stepping now and then ends with a ring pull-up node at kilovolts
    and the transient runs on from there.
    """
    values = initial_solution(path, ("",))
    ignore = {name.lower() for name in ignore}
    outside = {name: value for name, value in values.items()
               if name not in ignore and not -margin <= value <= vdd + margin}
    if outside:
        name = max(outside, key=lambda item: abs(outside[item]))
        raise spice.SpiceError(f"{path}: the run starts with {name} at {outside[name]:.4g} V, outside the rails")
    return values


def enables(vdd, band):
    return {f"en{leg}": vdd if band >= leg else 0.0 for leg in range(1, 8)}


def bias_deck(corner, band, nbias, listing, start=None):
    """bias, band_decoder and pbias_gen at one operating point, force low, every node listed.

    The ring is left out. Its static gate current into pbias moves pbias by
    a few hundredths of a millivolt, and without it the operating point is
    found in a fraction of a second from the nominal node voltages.
    """
    vdd = corner.vdd
    if start is None:
        start = f"{blocks.decoder_nodeset(vdd, band)}\n{decks.replica_nodeset()}"
    else:
        start = nodeset(start)
    return f"""{blocks.header(corner, f"Junrail duty bench, bias of band {band}")}
Vdd vdd 0 {vdd}
Vnbias nbias 0 {nbias:.6f}
{blocks.levels(vdd, blocks.bits('band', band, 3) | blocks.bits('icp', 10, 4) | {'force': 0})}
{blocks.bias_line()}
{blocks.decoder_line()}
{blocks.pbias_line()}
{blocks.wires(["vmid", "nfix", "pcp", "ncp", "pbias"] + blocks.ENABLES)}
{start}
{decks.TUNING_SHUNT}.control
op
print all > {listing}
.endc
.end
"""


# ---------------------------------------------------------------- corrector
# Nodes that the bench presets, holds and reads, by their name inside
# out_buffer (gate) and duty_corrector (the rest).
CORRECTOR_NODES = {
    "gate":     "xbuffer.gate",
    "avg":      "xcorrector.avg",
    "ref":      "xcorrector.ref",
    "diff_avg": "xcorrector.diff_avg",
    "diff_ref": "xcorrector.diff_ref",
    "integ":    "xcorrector.integ",
    "zero":     "xcorrector.zero",
    "idle":     "xcorrector.idle",
}
COPIED = {"xbuffer": "out_buffer", "xcorrector": "duty_corrector"}


def suffix(copy):
    return "" if copy == 0 else f"_{copy}"


def node(name, copy=0):
    """A bench net or corrector node of one buffer copy, copy 0 being the real one."""
    if name in ("clk", "dcc", "dcc_out"):
        return name + suffix(copy)
    if name not in CORRECTOR_NODES:
        raise MeasureError(f"no node {name!r} in the corrector table")
    instance, inner = CORRECTOR_NODES[name].split(".", 1)
    return f"{instance}{suffix(copy)}.{inner}"


def scattered_name(instance):
    """Name that mismatch.scatter gives the copy of an instance's subcircuit."""
    return f"{COPIED[instance]}__{instance}"


# ---------------------------------------------------------------- windows and means
def whole_periods(time, clk, level, start):
    """First and last rising clk edges at or after start, which bound whole periods."""
    rises = crossings(time, clk, level, "rise")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges after {start:.3e} s, a whole period needs 2")
    return float(rises[0]), float(rises[-1])


def window_mean(time, value, begin, end):
    """Time average of a wave over [begin, end], linear between its samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be 1-D arrays of one length, 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("wave holds a NaN or an infinite value")
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin:.4e} to {end:.4e} s lies outside the wave")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (end - begin))


def held_point(wave, level, start, columns):
    """clk duty and the mean of each column over the whole clk periods after start."""
    for column in ["v(clk)"] + list(columns):
        if column not in wave:
            raise MeasureError(f"no column {column}")
    time = wave["time"]
    duty, periods = settled_duty(time, wave["v(clk)"], level, start)
    begin, end = whole_periods(time, wave["v(clk)"], level, start)
    means = {column: window_mean(time, wave[column], begin, end) for column in columns}
    return {"duty": duty, "periods": periods, "begin": begin, "end": end, "means": means}


# ---------------------------------------------------------------- lines
def line_through(points):
    """Slope and intercept of the line through two (x, y) points."""
    if len(points) != 2:
        raise MeasureError(f"{len(points)} points given, a line needs exactly 2")
    (x0, y0), (x1, y1) = [(float(x), float(y)) for x, y in points]
    if not np.all(np.isfinite([x0, y0, x1, y1])):
        raise MeasureError("a NaN or an infinite value among the points")
    if abs(x1 - x0) < 1e-9:
        raise MeasureError(f"points at {x0:.6g} and {x1:.6g} are too close for a slope")
    slope = (y1 - y0) / (x1 - x0)
    return slope, y0 - slope * x0


def solve_level(points, target, low=None, high=None):
    """x at which the line through two (x, y) points reaches target, and its slope.

    low and high bound the answer, such as the clamps of dcc.
    """
    slope, intercept = line_through(points)
    if slope == 0:
        raise MeasureError("the points have equal values, so no level reaches the target")
    level = (target - intercept) / slope
    if (low is not None and level < low) or (high is not None and level > high):
        raise MeasureError(f"the target is reached at {level:.5f}, outside {low} to {high}")
    return level, slope


def at(points, x):
    """Value at x on the line through two (x, y) points."""
    slope, intercept = line_through(points)
    return slope * x + intercept


# ---------------------------------------------------------------- drift and levels
def period_means(time, value, begin, period, count):
    """Means of a wave over count consecutive windows of one period from begin, and their centres."""
    if not (np.isfinite(begin) and np.isfinite(period) and period > 0 and count >= 1):
        raise MeasureError(f"windows from {begin!r} of {period!r} s, {count!r} of them, are not whole periods")
    edges = begin + period * np.arange(count + 1)
    means = np.array([window_mean(time, value, first, last) for first, last in zip(edges[:-1], edges[1:])])
    return 0.5 * (edges[:-1] + edges[1:]), means


def line_fit(x, y):
    """Least-squares slope, intercept and the slope's standard error of points (x, y).

    Three points or more, so that the residuals give the error.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise MeasureError(f"{len(x)} points, a fit with an error needs 3 or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a NaN or an infinite value among the points")
    centred = x - x.mean()
    spread_x = np.sum(centred ** 2)
    if spread_x <= 0:
        raise MeasureError("the points share one x, so they give no slope")
    slope = float(np.sum(centred * (y - y.mean())) / spread_x)
    intercept = float(y.mean() - slope * x.mean())
    residuals = y - (intercept + slope * x)
    error = float(np.sqrt(np.sum(residuals ** 2) / (len(x) - 2) / spread_x))
    return slope, intercept, error


def ripple_phase(time, value, at, period):
    """A wave's value at the instant at, less its running mean there.

    The running mean is taken from the means of the two periods after at,
    extended back to at along their line, so that a slow relaxation of the
    mean leaves the ripple's own value at that phase.
    """
    _, (first, second) = period_means(time, value, at, period, 2)
    return float(np.interp(at, time, value) - (first - 0.5 * (second - first)))


def projected_drift(slope, duty_slope, horizon=300e-9):
    """Duty change in percent over horizon, from dcc's slope (V/s) and the duty slope (1/V)."""
    if not (np.isfinite(slope) and np.isfinite(duty_slope)):
        raise MeasureError("slope or duty slope is not finite")
    return float(100 * abs(slope * duty_slope * horizon))


def swing_reach(time, value, vdd, start):
    """Least high level and least low level reach, as fractions of vdd, over the pulses after start.

    A wave that never crosses vdd/2 gives its extremes, so a stuck clk
    reads below one half on one side.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = crossings(time, value, vdd / 2, "both")
    edges = edges[edges >= start]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than 2 samples after {start:.3e} s")
    highs, lows = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time > begin) & (time < end)
        if not np.any(inside):
            continue
        segment = value[inside]
        if segment.mean() >= vdd / 2:
            highs.append(segment.max())
        else:
            lows.append(segment.min())
    high = min(highs) if highs else value[keep].max()
    low = max(lows) if lows else value[keep].min()
    return float(high / vdd), float((vdd - low) / vdd)


def edge_count(time, value, level):
    """Crossings of level in either direction."""
    return len(crossings(time, value, level, "both"))


def rail_distance(time, value, vdd, start=0.0):
    """Largest distance of a wave from its nearer rail at or after start, in volts."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or not np.all(np.isfinite(value)):
        raise MeasureError("time and value must be finite 1-D arrays of one length")
    value = value[time >= start]
    if value.size == 0:
        raise MeasureError(f"no sample after {start:.3e} s")
    return float(np.max(np.minimum(np.abs(value), np.abs(vdd - value))))


# ---------------------------------------------------------------- settling
def period_duties(time, value, level, start):
    """Start time and duty of every whole period after start."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges after {start:.3e} s, a whole period needs 2")
    falls = falls[falls > rises[0]]
    duty = duty_from_edges(rises, falls)
    return rises[:len(duty)], duty


def settling_time(starts, duties, band, tail=8):
    """Time after which every period lies within band of the final duty, and that duty.

    The final duty is the mean of the last tail periods, which must lie
    within band themselves.
    """
    starts = np.asarray(starts, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if starts.shape != duties.shape or starts.ndim != 1 or len(duties) < tail + 1:
        raise MeasureError(f"{len(duties)} periods, at least {tail + 1} needed")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(duties))):
        raise MeasureError("a NaN or an infinite value among the periods")
    final = float(np.mean(duties[-tail:]))
    if np.max(np.abs(duties[-tail:] - final)) > band:
        raise MeasureError(f"the last {tail} periods spread beyond {band:.4g} of their mean, not settled")
    outside = np.flatnonzero(np.abs(duties - final) > band)
    if len(outside) == 0:
        return float(starts[0]), final
    return float(starts[outside[-1] + 1]), final


# ---------------------------------------------------------------- divider replay
def replay_period(time, value, level, start):
    """The last whole period of a wave after start, from its rising edge, as (time, value) from 0."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges after {start:.3e} s, a whole period needs 2")
    begin, end = rises[-2], rises[-1]
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, value)
    values[0] = values[-1] = level
    return points - begin, values


# ---------------------------------------------------------------- ring replay
# A seed's ring runs once with its buffer as ph0's load. Its last whole
# ph0 period then drives the buffer and corrector copies as a sum of
# harmonics, which has no corners, so the step is set by the circuit as
# in the ring's own run and not cut at every sample of a PWL source. The
# replay starts in ph0's low half, so that the buffer's operating point
# has its logic levels.
@dataclass
class Harmonics:
    period: float
    mean: float
    cosines: tuple
    sines: tuple


def harmonics(points, values, count, samples=1024, origin=0.0):
    """The first count harmonics of one period given as (time from 0, value), the last point closing it.

    The harmonics start at origin within the period.
    """
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.shape != values.shape or points.ndim != 1 or len(points) < 3:
        raise MeasureError("one period needs 3 samples or more, in 1-D arrays of one length")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))) or np.any(np.diff(points) <= 0):
        raise MeasureError("the period's samples must be finite and increase in time")
    if points[0] != 0.0:
        raise MeasureError(f"the period starts at {points[0]:.4e} s, not at 0")
    if not 1 <= count < samples // 2:
        raise MeasureError(f"{count} harmonics from {samples} samples")
    period = float(points[-1])
    if not (np.isfinite(origin) and 0.0 <= origin < period):
        raise MeasureError(f"origin {origin!r} s is not within the period")
    uniform = np.interp(np.mod(origin + np.arange(samples) * period / samples, period), points, values)
    spectrum = np.fft.rfft(uniform) / samples
    return Harmonics(period, float(spectrum[0].real), tuple(2 * spectrum[1:count + 1].real),
                     tuple(-2 * spectrum[1:count + 1].imag))


def harmonic_value(series, time):
    """The sum of harmonics at the given times."""
    time = np.asarray(time, dtype=float)
    phase = 2 * np.pi * time[..., None] * np.arange(1, len(series.cosines) + 1) / series.period
    return series.mean + np.cos(phase) @ np.asarray(series.cosines) + np.sin(phase) @ np.asarray(series.sines)


def replay_error(series, points, values, level, origin=0.0):
    """Largest shift of a level crossing of the sum of harmonics from the period's own, in seconds."""
    period = series.period
    time = np.linspace(-0.5 * period, 1.5 * period, 8001)
    original = np.interp(np.mod(time + origin, period), points, values)
    replayed = harmonic_value(series, time)
    worst = 0.0
    for edge in ("rise", "fall"):
        first, second = crossings(time, original, level, edge), crossings(time, replayed, level, edge)
        if len(first) == 0 or len(first) != len(second):
            raise MeasureError(f"the harmonics cross {level} V {len(second)} times on {edge}, the period "
                               f"{len(first)} times")
        worst = max(worst, float(np.max(np.abs(first - second))))
    return worst


def low_origin(points, values, level, lead=0.25, margin=0.1):
    """The instant lead periods before the period's closing rising crossing, where the wave must be low.

    Replayed runs start there, so that clk's edges fall at the same phase
    of the run for every seed, whatever ph0's own duty.
    """
    period = float(points[-1])
    origin = (1 - lead) * period
    falls = crossings(points, values, level, "fall")
    if len(falls) != 1 or not falls[0] < origin - margin * period:
        raise MeasureError(f"the period does not fall through {level} V once before {origin:.4e} s")
    return origin


def harmonic_source(name, node, series, per_line=3):
    """A B source that repeats the period as its sum of harmonics."""
    omega = 2 * np.pi / series.period
    terms = [f"{series.mean:.9e}"] + [f"{a:+.9e}*cos({k}*{omega:.12e}*time) {b:+.9e}*sin({k}*{omega:.12e}*time)"
                                      for k, (a, b) in enumerate(zip(series.cosines, series.sines), start=1)]
    lines = [" ".join(terms[k:k + per_line]) for k in range(0, len(terms), per_line)]
    return f"B{name} {node} 0 v = " + "\n+ ".join(lines)


@dataclass
class Copy:
    """One buffer and corrector on the replayed ph0.

    held: dcc held by a source at dcc and the corrector's output left on
    dcc_out; else dcc is the corrector's, starting at dcc (or at its
    "dcc" preset), and with hold_ns held at dcc through a hold that lets go
    after hold_ns. presets are by corrector table name.
    """
    dcc: float
    held: bool
    presets: dict = dataclasses.field(default_factory=dict)
    hold_ns: float = None


REPLAY_NODES = ("clk", "dcc", "gate", "avg", "diff_avg", "diff_ref", "integ", "zero")


def replay_columns(copies):
    return ["v(ph0)"] + [f"v({node(name, index)})" for index in range(len(copies)) for name in REPLAY_NODES]


def replay_deck(corner, title, series, copies, stop_ns, step_ps, output, options="", force=False):
    """Copies of out_buffer and duty_corrector on a replayed ph0, each as its Copy says.

    Copy 0 uses the blocks by name and later copies use the subcircuits
    that mismatch.scatter draws for it, so every copy carries the same
    offsets. The run starts at ph0's rising crossing.
    """
    if not copies:
        raise MeasureError("a replay deck needs at least one copy")
    lines, presets = [], {}
    for index, item in enumerate(copies):
        if not (isinstance(item.dcc, float) and np.isfinite(item.dcc)):
            raise MeasureError(f"copy {index} has no finite dcc level")
        buffer, corrector = ("out_buffer", "duty_corrector") if index == 0 else \
            (scattered_name("xbuffer"), scattered_name("xcorrector"))
        dcc = node("dcc", index)
        output_net = node("dcc_out", index) if item.held else dcc
        lines += [f"Xbuffer{suffix(index)} ph0 {dcc} {node('clk', index)} vdd 0 {buffer}",
                  f"Xcorrector{suffix(index)} {node('clk', index)} {output_net} vdd 0 {corrector}",
                  f"Cload{suffix(index)} {node('clk', index)} 0 {{20f*cscale}}"]
        nets = [node("clk", index), dcc] + ([output_net] if item.held else [])
        lines.append(blocks.wires(nets))
        if item.held:
            lines.append(f"Vdcc{suffix(index)} {dcc} 0 {item.dcc:.6f}")
        else:
            if item.hold_ns is not None:
                if item.hold_ns < 0:
                    raise MeasureError(f"released copy {index} has a negative hold time")
                hold = f"{dcc}_hold"
                lines += [f"Vhold{suffix(index)} {hold} 0 {item.dcc:.6f}",
                          f"Bhold{suffix(index)} {dcc} 0 i = {HOLD_SIEMENS} * exp(-max(time - {item.hold_ns:.4f}n, 0)"
                          f" / {HOLD_DECAY_PS}p) * (v({dcc}) - v({hold}))"]
            presets[dcc] = item.dcc
        presets |= {node(name, index): value for name, value in item.presets.items()}
    # With ph0 low at the start the buffer's stages sit at their logic
    # levels; without them as starting values the operating point can end
    # with the buffer near 1e13 V (failure notes, 9.7).
    levels = {}
    for index in range(len(copies)):
        level = 0.0
        for net in BUFFER_NODES:
            level = corner.vdd - level
            levels[net.replace("xbuffer.", f"xbuffer{suffix(index)}.") if net != "clk" else node("clk", index)] = level
    if force:
        # set by .ic rather than as starting values, when gmin stepping
        # has carried the buffer off from them
        presets = levels | presets
    return f"""{blocks.header(corner, f"Junrail duty bench, {title}", parents(corner, ["out_buffer", "duty_corrector"]))}
Vdd vdd 0 {corner.vdd}
{harmonic_source("ph0", "ph0", series)}
{chr(10).join(lines)}
{nodeset(levels)}
{decks.TUNING_SHUNT}{options}{preset_line(presets)}.control
{spice.WRDATA}tran 1p {stop_ns:.4f}n 0 {step_ps}p
wrdata {output} {" ".join(replay_columns(copies))}
.endc
.end
"""


# ---------------------------------------------------------------- corrector decks
def defined_blocks(corner):
    """Subcircuits that the corner's netlist already defines."""
    from junrail import mismatch
    return set(mismatch.subcircuits(Path(corner.netlist).read_text(errors="replace"), Path(corner.netlist).parent))


def parents(corner, names):
    have = defined_blocks(corner)
    return [name for name in names if name not in have]


def preset_line(presets):
    """One .ic line for the preset nodes, or nothing."""
    if not presets:
        return ""
    return ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in sorted(presets.items())) + "\n"


def qualified(presets):
    """Presets of every copy, by node name."""
    return {node(name, copy): value for copy, values in enumerate(presets) for name, value in values.items()}


def corrected_lines(copies, held):
    """ring_vco, out_buffer on dcc and duty_corrector on clk, and copies of buffer and corrector.

    Every copy past the first is driven from ph0 through an ideal copy, so
    ph0 carries the load of one buffer, and uses the subcircuits that
    mismatch.scatter draws for the first.
    """
    lines = [blocks.ring_line()]
    for copy in range(copies):
        source = "ph0" if copy == 0 else "ph0_copy"
        buffer, corrector = ("out_buffer", "duty_corrector") if copy == 0 else \
            (scattered_name("xbuffer"), scattered_name("xcorrector"))
        output = node("dcc_out" if held else "dcc", copy)
        lines += [f"Xbuffer{suffix(copy)} {source} {node('dcc', copy)} {node('clk', copy)} vdd 0 {buffer}",
                  f"Xcorrector{suffix(copy)} {node('clk', copy)} {output} vdd 0 {corrector}",
                  f"Cload{suffix(copy)} {node('clk', copy)} 0 {{20f*cscale}}"]
        nets = [node("clk", copy), node("dcc", copy)] + ([node("dcc_out", copy)] if held else [])
        lines.append(blocks.wires(nets))
    if copies > 1:
        lines.append("Ecopy ph0_copy 0 ph0 0 1")
    lines.append(blocks.wires(blocks.PHASES))
    return "\n".join(lines)


def copied_start(start, copies):
    """Starting values of the first copy repeated for every copy."""
    values = dict(start)
    for copy in range(1, copies):
        for name, value in start.items():
            head, _, rest = name.partition(".")
            if head in COPIED:
                values[f"{head}{suffix(copy)}.{rest}"] = value
            elif name in ("clk", "dcc", "dcc_out"):
                values[node(name, copy)] = value
    return values


def held_deck(corner, title, runs, step_ps, prefix, start=None, columns=()):
    """ring_vco with copies of out_buffer and duty_corrector, nbias, nfix, pbias, enables and each dcc held.

    A run holds one dcc level for each copy, and its presets (one dict a
    copy, by corrector table name) are set by .ic, as in released_deck, so
    every run of a deck must have the same presets. Each run starts from
    its own operating point with the ring's phases set as in the tuning
    decks, and writes {prefix}_{index}.txt. start holds
    starting values, such as a nominal solution, over the logic levels of
    the buffer and dummy loads. The deck must pass mismatch.scatter over
    out_buffer and duty_corrector before it runs with more than one copy.
    """
    vdd = corner.vdd
    runs = [run if isinstance(run.dcc, tuple) else dataclasses.replace(run, dcc=(run.dcc,)) for run in runs]
    copies = len(runs[0].dcc)
    presets = [qualified(run.presets) for run in runs]
    if any(len(run.dcc) != copies for run in runs) or any(preset != presets[0] for preset in presets):
        raise MeasureError("every run of a held deck must hold the same copies and presets")
    if not all(isinstance(level, float) and np.isfinite(level) for run in runs for level in run.dcc):
        raise MeasureError("every copy of every held run needs a finite dcc level")
    # The operating point from the default start can end near 1e16 V on
    # the buffer (ss) or on a ring stage's pull-up (ff, some seeds) after
    # gmin stepping, and the transient then stops at its first step.
    values = held_levels(vdd) | copied_start(start or {}, copies)
    probes = HELD_NODES + [f"v({node('clk', copy)})" for copy in range(1, copies)]
    probes = " ".join(probes + [column for column in columns if column not in probes])
    control = []
    for index, run in enumerate(runs):
        alters = [f"alter Vnbias dc = {run.nbias:.6f}", f"alter Vnfix dc = {run.nfix:.6f}",
                  f"alter Vpbias dc = {run.pbias:.6f}"]
        alters += [f"alter Vdcc{suffix(copy)} dc = {level:.6f}" for copy, level in enumerate(run.dcc)]
        alters += [f"alter V{net} dc = {level:.4f}" for net, level in enables(vdd, run.band).items()]
        control.append("\n".join(alters) + f"\ntran 1p {run.stop_ns:.4f}n 0 {step_ps}p\n"
                       f"wrdata {prefix}_{index}.txt {probes}\n")
    first = runs[0]
    sources = "\n".join(f"V{net} {net} 0 {level:.4f}" for net, level in enables(vdd, first.band).items())
    holds = "\n".join(f"Vdcc{suffix(copy)} {node('dcc', copy)} 0 {level:.6f}" for copy, level in enumerate(first.dcc))
    return f"""{blocks.header(corner, f"Junrail duty bench, {title}", ["ring_vco"] + parents(corner, ["duty_corrector"]))}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {first.nbias:.6f}
Vnfix nfix 0 {first.nfix:.6f}
Vpbias pbias 0 {first.pbias:.6f}
{holds}
{sources}
{corrected_lines(copies, held=True)}
{nodeset(values)}
{decks.TUNING_SHUNT}{blocks.ring_start(vdd)}
{preset_line(presets[0])}.control
{spice.WRDATA}{''.join(control)}.endc
.end
"""


# A released run holds dcc at its start through a conductance that decays
# from HOLD_SIEMENS with HOLD_DECAY_PS after hold_ns. Let go at once, dcc
# starts at whatever phase of its ripple from the buffer's bias resistor
# the instant falls on, which leaves a kick of about 1 mV that relaxes for
# about 1 ns. Decaying over many periods, the hold hands over the mean.
HOLD_SIEMENS = 0.1
HOLD_DECAY_PS = 40


def released_deck(corner, title, run, step_ps, output, start=None, columns=(), ring_stopped=False, hold_ns=None):
    """ring_vco, out_buffer and duty_corrector closing the loop on dcc, from run.dcc and run.presets by .ic.

    run.dcc is None to leave dcc to the operating point. With hold_ns, dcc
    is held at run.dcc until then and let go over some tens of periods. With ring_stopped the ring gets no .ic
    pattern, so that with pbias at vdd it rests.
    """
    vdd = corner.vdd
    values = held_levels(vdd) | {name: value for name, value in (start or {}).items() if name != "dcc_out"}
    probes = HELD_NODES + ["v(dcc)"]
    probes = " ".join(probes + [column for column in columns if column not in probes])
    ic = preset_line(({} if run.dcc is None else {"dcc": run.dcc}) | qualified(run.presets[:1]))
    hold = ""
    if hold_ns is not None:
        if run.dcc is None:
            raise MeasureError("a held start needs a dcc level")
        hold = (f"Vhold dcc_hold 0 {run.dcc:.6f}\nBhold dcc 0 i = {HOLD_SIEMENS} * exp(-max(time - {hold_ns:.4f}n, 0) / "
                f"{HOLD_DECAY_PS}p) * (v(dcc) - v(dcc_hold))\n")
    ring = ""
    if ring_stopped:
        values = {name: value for name, value in values.items() if not name.startswith("xring.")}
    else:
        ring = blocks.ring_start(vdd) + "\n"
    return f"""{blocks.header(corner, f"Junrail duty bench, {title}", ["ring_vco"] + parents(corner, ["duty_corrector"]))}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {run.nbias:.6f}
Vnfix nfix 0 {run.nfix:.6f}
Vpbias pbias 0 {run.pbias:.6f}
{chr(10).join(f"V{net} {net} 0 {level:.4f}" for net, level in enables(vdd, run.band).items())}
{corrected_lines(1, held=False)}
{hold}{nodeset(values)}
{decks.TUNING_SHUNT}{ring}{ic}.control
{spice.WRDATA}tran 1p {run.stop_ns:.4f}n 0 {step_ps}p
wrdata {output} {probes}
.endc
.end
"""


STOPPED_COLUMNS = ["v(clk)", "v(dcc)", "v(xbuffer.gate)", "v(xcorrector.idle)"] + PHASE_NODES


def stopped_deck(corner, title, run, stop_ns, step_ps, output):
    """ring_vco, out_buffer and duty_corrector closing the loop with pbias at vdd from a start at 0 V.

    With pbias at vdd the ring has no pull-up current and rests, and its
    operating point is a floating one that gmin and source stepping fail
    to find at ff. The run takes no operating point (uic): every node
    starts at 0 V with the supplies up, and a pre-run carries it to its
    resting state, so no starting value is chosen for any corner.
    """
    vdd = corner.vdd
    return f"""{blocks.header(corner, f"Junrail duty bench, {title}", ["ring_vco"] + parents(corner, ["duty_corrector"]))}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {run.nbias:.6f}
Vnfix nfix 0 {run.nfix:.6f}
Vpbias pbias 0 {vdd:.6f}
{chr(10).join(f"V{net} {net} 0 {level:.4f}" for net, level in enables(vdd, run.band).items())}
{corrected_lines(1, held=False)}
{decks.TUNING_SHUNT}.control
{spice.WRDATA}tran 1p {stop_ns:.4f}n 0 {step_ps}p uic
wrdata {output} {" ".join(STOPPED_COLUMNS)}
.endc
.end
"""


STATE_NODES = ("avg", "ref", "diff_avg", "diff_ref", "integ", "zero")
# The balance is read to a few microvolts, well inside the default
# tolerance of 1e-3 of the node voltage.
OP_OPTIONS = ".options reltol=1e-5\n"


def offset_deck(corner, title, shifts, listing, start=None, everything=None, options=OP_OPTIONS):
    """duty_corrector alone with clk = dcc - shift, so that it settles where its inputs balance.

    idle is held low, because with no edges at clk park would clamp dcc.
    out_buffer at rest loads dcc through its bias resistor as it does on
    average while running. One operating point a shift, clk, dcc and the
    nodes of STATE_NODES printed to listing, and with everything every
    node of the first to that file. start holds starting values, such as
    the nominal balance.
    """
    names = ["clk", "dcc"] + [node(name) for name in STATE_NODES]
    control = []
    for index, shift in enumerate(shifts):
        line = f"alter Vshift dc = {shift:.6f}\nop\n"
        if everything and index == 0:
            line += f"print all > {everything}\n"
        control.append(line + f"print {' '.join(f'v({name})' for name in names)} >> {listing}\n")
    return f"""{blocks.header(corner, f"Junrail duty bench, {title}", parents(corner, ["duty_corrector"]))}
Vdd vdd 0 {corner.vdd}
Vshift shift 0 {shifts[0]:.6f}
Eloop clk 0 dcc shift 1
{blocks.instance("corrector", "duty_corrector", {"clk": "clk", "dcc": "dcc"})}
Vidle {node("idle")} 0 0
Vph0 ph0 0 0
{blocks.instance("buffer", "out_buffer", {"in": "ph0", "dcc": "dcc", "out": "buffer_out"})}
{blocks.wires(["clk", "dcc", "buffer_out"])}
{nodeset(start) + chr(10) if start else ""}{decks.TUNING_SHUNT}{options}.control
{"".join(control)}.endc
.end
"""


def read_states(path, count):
    """clk, dcc and the STATE_NODES of each operating point of an offset deck, by table name."""
    names = {"clk": "clk", "dcc": "dcc"} | {name: node(name) for name in STATE_NODES}
    values = {name: read_printed(path, f"v({net})", count) for name, net in names.items()}
    return [{name: values[name][index] for name in names} for index in range(count)]


def divider_gain_deck(corner, levels, listing):
    """out_buffer at rest with dcc at each level, to give the gate's DC level against dcc."""
    control = "".join(f"alter Vdcc dc = {level:.6f}\nop\nprint v(xbuffer.gate) >> {listing}\n" for level in levels)
    return f"""{blocks.header(corner, "Junrail out_buffer, gate level against dcc")}
Vdd vdd 0 {corner.vdd}
Vdcc dcc 0 {levels[0]:.6f}
Vph0 ph0 0 0
{blocks.instance("buffer", "out_buffer", {"in": "ph0", "dcc": "dcc", "out": "clk"})}
Cload clk 0 {{20f*cscale}}
{decks.TUNING_SHUNT}.control
{control}.endc
.end
"""


def read_printed(path, name, count):
    """The values of one vector printed count times by 'print name >> file'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: listing is missing")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    values = []
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise MeasureError(f"{path}: value of {name} is not numeric") from None
    if len(values) != count or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: {len(values)} finite values of {name}, {count} expected")
    return values


# Precharge state of the counter, as in the divider bench.
COUNTER_START = {"a": 1, "b": 1, "q": 0, "t": 0, "u": 0}


def count_deck(corner, title, series, stop_ns, code, output):
    """tspc_div2 and prog_counter on one repeated clk period (a sum of harmonics), as in the divider bench."""
    vdd = corner.vdd
    toggle = [f"v(xdiv2.{net})={vdd * level:.4f}" for net, level in decks.DIVIDER_START.items()]
    counter = [f"v(xcounter.{net}{flop})={vdd * level:.4f}" for flop in range(4) for net, level in COUNTER_START.items()]
    return f"""{blocks.header(corner, f"Junrail duty bench, {title}", parents(corner, ["tspc_div2", "prog_counter"]))}
Vdd vdd 0 {vdd}
{harmonic_source("clk", "vco_clk", series)}
{decks.static_inputs(vdd, decks.bits("div_sel", code, 2))}
Xdiv2 vco_clk half halfb vdd 0 tspc_div2
Xcounter half div_sel0 div_sel1 fb vdd 0 prog_counter
Cdetector fb 0 1f
{decks.wire_loads(["half", "halfb", "fb", "div_sel0", "div_sel1"])}
{decks.SHUNT}.ic {" ".join(toggle)}
+ {" ".join(counter)}
.control
{spice.WRDATA}tran 1p {stop_ns:.4f}n 0 3p
wrdata {output} v(vco_clk) v(fb)
.endc
.end
"""


# ---------------------------------------------------------------- unit merge
# The transients merge each group of the corrector's parallel units (same
# nodes, model and length) into one device with the fins summed. The
# merge assumes that every unit of a group runs in weak inversion at one
# slope n kT/q, so that the group passes the current of one device whose
# offset is the log-sum below; the offset's spread then averages as it
# does over the units. It does not hold exactly in moderate inversion or
# at another slope. The bench compares the merged corrector's balance with
# the full units' operating point for every seed and prints the
# difference, and moves the merged avg-side sense device by that
# difference (trims), so that the released loop balances where the full
# units do.
UNIT_SLOPE = 0.028
MERGED = ("duty_corrector",)
SENSE_DEVICE = "nsense_avg1"      # the merged avg-side sense device, by its first unit's name


def merged_offset(fins, offsets, slope=UNIT_SLOPE):
    """Offset of one device that passes the summed weak-inversion current of its units.

    A positive delvtrand raises the current of either device type, as
    exp(offset / slope).
    """
    fins = np.asarray(fins, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if fins.shape != offsets.shape or fins.size == 0 or np.any(fins <= 0):
        raise MeasureError("every unit needs a positive fin count and an offset")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("a unit offset is not finite")
    return float(slope * np.log(np.sum(fins * np.exp(offsets / slope)) / np.sum(fins)))


def merge_units(text, blocks=MERGED, slope=UNIT_SLOPE, trims=None):
    """The deck with parallel transistor units inside the named blocks merged into one device each.

    Units with the same nodes, model and length become one device with
    their fins summed and merged_offset. trims adds a shift to the offset
    of a merged device, by the lower-case name of its first unit. Returns
    the new text and the number of devices removed.
    """
    trims = {name.lower(): value for name, value in (trims or {}).items()}
    if not all(np.isfinite(value) for value in trims.values()):
        raise MeasureError("a trim is not finite")
    output, removed, inside, groups, trimmed = [], 0, False, {}, set()

    def flush():
        nonlocal removed
        for (name, terminals), members in groups.items():
            fins = [fin for fin, _ in members]
            offsets = [offset for _, offset in members]
            words = [name, *terminals[:5]] + ([terminals[5]] if terminals[5] != "l=" else []) + [f"nfin={sum(fins)}"]
            trim = trims.get(name.lower())
            if trim is not None:
                trimmed.add(name.lower())
            if any(offsets) or trim:
                words.append(f"delvtrand={merged_offset(fins, offsets, slope) + (trim or 0.0):.6e}")
            output.append(" ".join(words))
            removed += len(members) - 1
        groups.clear()

    for line in text.split("\n"):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            name = words[1].lower()
            inside = any(name == block or name.startswith(block + "__") for block in blocks)
        elif keyword == ".ends" and inside:
            flush()
            inside = False
        elif inside and keyword.startswith("n"):
            named = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if set(named) - {"l", "nfin", "delvtrand"} or len(named) != len(words) - 6 or "nfin" not in named:
                raise MeasureError(f"cannot merge '{line.strip()}', only l, nfin and delvtrand are known")
            try:
                member = (int(named["nfin"]), float(named.get("delvtrand", "0")))
            except ValueError:
                raise MeasureError(f"'{line.strip()}' has a parameter that is not a number") from None
            terminals = tuple(word.lower() for word in words[1:6]) + (f"l={named.get('l', '')}",)
            key = next((existing for existing in groups if existing[1] == terminals), (words[0], terminals))
            groups.setdefault(key, []).append(member)
            continue
        output.append(line)
    missing = set(trims) - trimmed
    if missing:
        raise MeasureError(f"no merged device {sorted(missing)} to trim")
    return "\n".join(output), removed
