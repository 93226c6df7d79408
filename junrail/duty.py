# ------------------------------------------------------------------
# duty.py  decks and measurements of the duty-cycle bench
# ------------------------------------------------------------------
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


# ---------------------------------------------------------------- measurements
def settled_duty(time, value, level, start):
    """Mean duty cycle over the whole periods that begin at or after start, and their count."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges after {start:.3e} s, a whole period needs 2")
    falls = falls[falls > rises[0]]
    duty = duty_from_edges(rises, falls)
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
START_NODES = ("xring.", "xbuffer.", "clk")


def held_levels(vdd):
    """Logic levels of out_buffer and the ring's dummy loads under the held phases."""
    phases = dict(zip(blocks.PHASES, (vdd * level for level in RING_LEVELS)))
    values = {f"xring.dl{k}": vdd - phases[f"ph{k}"] for k in range(1, len(blocks.PHASES))}
    level = phases["ph0"]
    for net in BUFFER_NODES:
        level = vdd - level
        values[net] = level
    return values


def initial_solution(path):
    """Ring and buffer node voltages of the first 'Initial Transient Solution' table in an ngspice log."""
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
        if name.startswith(START_NODES) and "#" not in name:
            values[name] = value
    if not values:
        raise MeasureError(f"{path}: initial transient solution holds no ring or buffer node")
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


def held_deck(corner, title, runs, step_ps, prefix, start=None):
    """ring_vco and out_buffer with nbias, nfix, pbias and the enables held, one run a HeldRun.

    Each run starts from its own operating point with the ring's phases
    set as in the tuning decks, and writes {prefix}_{index}.txt. start
    holds starting values of ring and buffer nodes, such as a nominal
    solution, over the logic levels of the buffer and dummy loads.
    """
    vdd = corner.vdd
    # The operating point from the default start can end near 1e16 V on
    # the buffer (ss) or on a ring stage's pull-up (ff, some seeds) after
    # gmin stepping, and the transient then stops at its first step.
    values = held_levels(vdd) | (start or {})
    control = []
    for index, run in enumerate(runs):
        alters = [f"alter Vnbias dc = {run.nbias:.6f}", f"alter Vnfix dc = {run.nfix:.6f}",
                  f"alter Vpbias dc = {run.pbias:.6f}"]
        alters += [f"alter V{net} dc = {level:.4f}" for net, level in enables(vdd, run.band).items()]
        control.append("\n".join(alters) + f"\ntran 1p {run.stop_ns:.4f}n 0 {step_ps}p\n"
                       f"wrdata {prefix}_{index}.txt {' '.join(HELD_NODES)}\n")
    first = runs[0]
    sources = "\n".join(f"V{net} {net} 0 {level:.4f}" for net, level in enables(vdd, first.band).items())
    return f"""{blocks.header(corner, f"Junrail duty bench, {title}", ["ring_vco"])}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {first.nbias:.6f}
Vnfix nfix 0 {first.nfix:.6f}
Vpbias pbias 0 {first.pbias:.6f}
{sources}
{blocks.ring_line()}
{blocks.instance("buffer", "out_buffer", {"in": "ph0", "out": "clk"})}
Cload clk 0 {{20f*cscale}}
{blocks.wires(["clk"] + blocks.PHASES)}
{nodeset(values)}
{decks.TUNING_SHUNT}{blocks.ring_start(vdd)}
.control
{spice.WRDATA}{''.join(control)}.endc
.end
"""
