# ------------------------------------------------------------------
# startup.py  settling from power-up with force high
# ------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from junrail import decks, spice
from junrail.measure import MeasureError, crossings, fit_settling, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
# charge_pump and loop_filter are not cells of the pbias bench, whose
# netlist the corner names, so they are included from the circuits.
BLOCKS = ("charge_pump", "loop_filter")

RAMP_NS = 50.0
# C1 charging through R1 pulls vmid and nbias for over a microsecond (1.2 us
# to 2 mV at ss), so the start segment must be this long for a flat tail.
START_NS = 2000.0
BAND_NS = 60.0
CODE = 14
FIRST_BAND = 4
STEP_BANDS = (0, 7, 3)
EDGE_PS = 20.0
# idle pump inputs: up and dn low, their complements high
PUMP_IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}

# band of each settling figure, in volts; nbias is taken against vmid
BANDS_V = {"vmid": 2e-3, "nfix": 2e-3, "pbias": 2e-3, "nbias": 5e-3, "pcp": 2e-3}
# information only, not in settle_ns
INFO_V = {"zero": 2e-3, "vqtr": 2e-3, "vcas": 2e-3}
FREQ_BAND = 0.005
# The final value is the mean of the last TAIL_NS of a segment. The tail
# is flat when the two halves of that window differ by at most FLAT of
# the band and an exponential fitted to the last FIT_NS (or the last half
# of a shorter segment) projects at most FLAT of the band still to come.
# The halves alone miss a slow drift, such as C1 pulling vmid for a
# microsecond.
TAIL_NS = 30.0
FIT_NS = 300.0
FLAT = 0.25

PROBES = {
    "vmid": "v(vmid)", "nfix": "v(nfix)", "pbias": "v(pbias)", "nbias": "v(nbias)", "pcp": "v(pcp)",
    "zero": "v(xfilter.zero)", "vqtr": "v(xbias.vqtr)", "vcas": "v(xbias.vcas)", "clk": "v(vco_clk)",
}
# the nets between blocks that carry a wire load in circuits/pll.sp
WIRE_NETS = (["up", "upb", "dn", "dnb", "vmid", "nfix", "pcp", "ncp", "nbias", "pbias"] + decks.PHASES
             + ["vco_clk"] + [f"{prefix}{k}" for k in range(1, 8) for prefix in ("en", "enb")])


# ---------------------------------------------------------------- extractors
def projected(t, v, length):
    """Movement still to come after the last sample, from an exponential fitted to the last length."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    length = min(length, (t[-1] - t[0]) / 2)
    grid = np.linspace(t[-1] - length, t[-1], 400)
    fit = fit_settling(grid, np.interp(grid, t, v), tau_min=length / 400, tau_max=length)
    return fit.remaining


def tail_value(t, v, window, flat, fit=FIT_NS * 1e-9):
    """Mean of v over the last window of the run; MeasureError if the tail is not flat."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 4 or t[-1] - t[0] < window:
        raise MeasureError(f"run of {(t[-1] - t[0]) * 1e9:.1f} ns is shorter than the {window * 1e9:.1f} ns tail")
    start = t[-1] - window
    middle = t[-1] - window / 2

    def mean(lo, hi):
        grid = np.linspace(lo, hi, 201)
        return float(np.mean(np.interp(grid, t, v)))

    first, second = mean(start, middle), mean(middle, t[-1])
    if abs(second - first) > flat:
        raise MeasureError(f"tail is not flat: the halves of the last {window * 1e9:.1f} ns differ by "
                           f"{abs(second - first):.4g}, more than {flat:.4g}")
    remaining = projected(t, v, fit)
    if remaining > flat:
        raise MeasureError(f"tail is not flat: a fit to the last {min(fit, (t[-1] - t[0]) / 2) * 1e9:.0f} ns "
                           f"projects {remaining:.4g} still to come, more than {flat:.4g}")
    return mean(start, t[-1])


def settle_time(t, v, target, band):
    """Time after which |v - target| stays within band to the end of the waveform.

    The crossing into the band is interpolated between samples. The first
    time is returned when v is within band throughout; MeasureError when
    the last sample is outside it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("settling needs time and value arrays of one length, at least 2 points")
    excess = np.abs(v - target) - band
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return float(t[0])
    last = int(outside[-1])
    if last == len(t) - 1:
        raise MeasureError(f"never stays within {band:.4g} of {target:.6g}: "
                           f"still {excess[-1] + band:.4g} away at the end")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def settle_figure(t, v, band, window, target=None, fit=FIT_NS * 1e-9):
    """(settling time, final value) of v, the final value from the flat tail unless target is given."""
    final = tail_value(t, v, window, FLAT * band, fit)
    return settle_time(t, v, final if target is None else target, band), final


def period_frequency(t, clk, level):
    """(time of the edge that ends each period, frequency of that period) from the rising edges."""
    edges = crossings(t, clk, level, "rise")
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges, the ring does not oscillate")
    return edges[1:], 1.0 / np.diff(edges)


def frequency_settling(t_end, frequency, band, window, fit=FIT_NS * 1e-9):
    """(settling time, final frequency) of a period-by-period frequency.

    The final value is the mean frequency of the periods that end in the
    last window, and the two halves of the window may differ by at most
    FLAT of the band. A period that starts before its preceding edge's
    settling is judged by the edge that ends it.
    """
    t_end = np.asarray(t_end, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if len(t_end) < 4 or t_end[-1] - t_end[0] < window:
        raise MeasureError(f"{len(t_end)} periods do not cover the {window * 1e9:.1f} ns tail")
    tail = t_end > t_end[-1] - window
    middle = t_end[-1] - window / 2
    first, second = frequency[tail & (t_end <= middle)], frequency[tail & (t_end > middle)]
    if len(first) < 2 or len(second) < 2:
        raise MeasureError("too few periods in the tail window")
    # mean frequency of a group of periods is their count over their length
    final = float(np.sum(tail) / np.sum(1.0 / frequency[tail]))
    drift = abs(len(second) / np.sum(1.0 / second) - len(first) / np.sum(1.0 / first)) / final
    if drift > FLAT * band:
        raise MeasureError(f"frequency tail is not flat: the halves of the last {window * 1e9:.1f} ns differ "
                           f"by {100 * drift:.3f} %, more than {100 * FLAT * band:.3f} %")
    remaining = projected(t_end, frequency / final, fit)
    if remaining > FLAT * band:
        raise MeasureError(f"frequency tail is not flat: a fit to the tail projects {100 * remaining:.3f} % "
                           f"still to come, more than {100 * FLAT * band:.3f} %")
    outside = np.flatnonzero(np.abs(frequency / final - 1.0) > band)
    if len(outside) and outside[-1] == len(frequency) - 1:
        raise MeasureError("the last period is outside the band")
    settled = float(t_end[outside[-1]]) if len(outside) else float(t_end[0])
    return settled, final


# ---------------------------------------------------------------- deck
def schedule(start_ns, band_ns):
    """(time in ns from the start of the run, band) of every band, the first at zero."""
    times = [0.0] + [RAMP_NS + start_ns + k * band_ns for k in range(len(STEP_BANDS))]
    return list(zip(times, (FIRST_BAND,) + STEP_BANDS))


def _ramped(name, vdd, high):
    """A static input through 1 kohm, high ones ramping with the supply."""
    source = f"pwl(0 0 {RAMP_NS:g}n {vdd:.4f})" if high else "0"
    return f"V{name} {name}_s 0 {source}\nR{name} {name}_s {name} 1k"


def _band_bit(bit, vdd, steps):
    """A band input through 1 kohm that ramps with the supply and switches with EDGE_PS edges."""
    level = [vdd * ((band >> bit) & 1) for _, band in steps]
    points = [(0.0, 0.0), (RAMP_NS, level[0])]
    for (time, _), old, new in zip(steps[1:], level[:-1], level[1:]):
        points += [(time, old), (time + EDGE_PS / 1e3, new)]
    pwl = " ".join(f"{time:.3f}n {value:.4f}" for time, value in points)
    return f"Vband{bit} band{bit}_s 0 pwl({pwl})\nRband{bit} band{bit}_s band{bit} 1k"


def _transient(stop_ns, max_step_ps, output, probes):
    return (f"{decks.TUNING_SHUNT}.save {probes}\n.tran 1p {stop_ns:g}n 0 {max_step_ps:g}p uic\n"
            f".control\nrun\n{spice.WRDATA}wrdata {output} {probes}\n.endc\n.end\n")


# 5 ps steps as in the loop bench: with 20 ps the run stopped at "timestep
# too small" as the ring started (tt, scratch run).
def deck(corner, output, start_ns=START_NS, band_ns=BAND_NS, max_step_ps=5.0):
    """ngspice deck of the start-up run at a corner, writing the probes of PROBES to output."""
    vdd = corner.vdd
    steps = schedule(start_ns, band_ns)
    stop_ns = RAMP_NS + start_ns + len(STEP_BANDS) * band_ns
    statics = decks.bits("icp", CODE, 4) | {"force": 1, "park": 1} | PUMP_IDLE
    includes = "".join(f".include {CIRCUITS / block}.sp\n" for block in BLOCKS)
    probes = " ".join(PROBES.values())
    return f"""Junrail start-up from a supply ramp, force and park high, code {CODE}
{spice.include_lines(corner)}{decks.PARENTS}{includes}
Vdd vdd 0 pwl(0 0 {RAMP_NS:g}n {vdd:.4f})
{chr(10).join(_ramped(name, vdd, high) for name, high in statics.items())}
{chr(10).join(_band_bit(bit, vdd, steps) for bit in range(3))}
Xbias icp0 icp1 icp2 icp3 force vmid nfix pcp ncp vdd 0 bias
Xpump up upb dn dnb park force vmid nbias pcp ncp vdd 0 charge_pump
Xfilter nbias force vdd 0 loop_filter
Xdecoder band0 band1 band2 {decks.ENABLES} vdd 0 band_decoder
Xpbias nbias nfix vmid {decks.LEGS} force pbias vdd 0 pbias_gen
Xring nbias nfix pbias {decks.LEGS} ph0 ph1 ph2 ph3 ph4 vdd 0 ring_vco
Xbuffer ph0 dcc vco_clk vdd 0 out_buffer
Vdcc dcc 0 {decks.PARKED_DCC:.4f}
Cload vco_clk 0 {{20f*cscale}}
{decks.wire_loads(WIRE_NETS)}
* A 20 fC kick at the end of the ramp breaks the ring's symmetric start.
Ikick 0 ph0 pulse(0 10u {RAMP_NS:g}n 10p 10p 2n 1)
{_transient(stop_ns, max_step_ps, output, probes)}"""


# ---------------------------------------------------------------- run
@dataclass
class Startup:
    """Figures of one start-up run, times in ns from the end of the supply ramp.

    parts_ns holds vmid, nfix, pbias, nbias (against vmid), pcp and freq;
    settle_ns is the largest and slowest names it. info_ns holds zero (C1),
    vqtr and vcas, not in settle_ns (nan where their tail is not flat).
    finals holds each final value (V, or Hz for freq). band_steps_ns is
    the settling after each band step, from the input edge, band_step_ns
    the worst, and band_freq_hz the final frequency of bands 4, 0, 7, 3.
    """
    corner: str
    settle_ns: float
    slowest: str
    parts_ns: dict
    info_ns: dict
    finals: dict
    band_step_ns: float
    band_steps_ns: list
    band_freq_hz: list
    cpu_seconds: float


def figures(columns, vdd, start_ns, band_ns):
    """Settling figures from the columns of a start-up run (names as in PROBES)."""
    t = columns["time"]
    t0 = RAMP_NS * 1e-9
    steps = schedule(start_ns, band_ns)
    step_times = [time * 1e-9 for time, _ in steps[1:]]
    window = TAIL_NS * 1e-9

    # start segment: from reset release to the first band step
    start = (t >= t0) & (t <= step_times[0])
    ts = t[start]
    parts, finals, info = {}, {}, {}
    for name, band in BANDS_V.items():
        if name == "nbias":
            value = columns[PROBES["nbias"]][start] - columns[PROBES["vmid"]][start]
            settled, final = settle_figure(ts, value, band, window, target=0.0)
        else:
            settled, final = settle_figure(ts, columns[PROBES[name]][start], band, window)
        parts[name] = (settled - t0) * 1e9
        finals[name] = final
    for name, band in INFO_V.items():
        try:
            settled, final = settle_figure(ts, columns[PROBES[name]][start], band, window)
            info[name] = (settled - t0) * 1e9
            finals[name] = final
        except MeasureError as error:
            info[name] = float("nan")
            finals[name] = str(error)

    clk = columns[PROBES["clk"]]
    t_end, frequency = period_frequency(t, clk, vdd / 2)
    segment = (t_end >= t0) & (t_end <= step_times[0])
    settled, final = frequency_settling(t_end[segment], frequency[segment], FREQ_BAND, window)
    parts["freq"] = (max(settled, t0) - t0) * 1e9
    finals["freq"] = final

    # band steps: entry into FREQ_BAND of each new final value
    bounds = step_times + [t[-1]]
    band_steps, band_freq = [], [final]
    for begin, end in zip(bounds[:-1], bounds[1:]):
        own = (t_end > begin) & (t_end <= end)
        settled, new = frequency_settling(t_end[own], frequency[own], FREQ_BAND, window)
        band_steps.append((settled - begin) * 1e9)
        band_freq.append(new)
    slowest = max(parts, key=parts.get)
    return dict(settle_ns=parts[slowest], slowest=slowest, parts_ns=parts, info_ns=info, finals=finals,
                band_step_ns=max(band_steps), band_steps_ns=band_steps, band_freq_hz=band_freq)


def run(corner, folder=None, start_ns=START_NS, band_ns=BAND_NS, max_step_ps=5.0, name="startup", timeout=None):
    """Run the start-up deck at corner in folder (corner.folder by default) and return a Startup."""
    folder = Path(folder or corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").is_file():
        spice.write_spiceinit(folder)
    output = f"{name}.txt"
    result = spice.run_deck(folder, name, deck(corner, output, start_ns, band_ns, max_step_ps), [output],
                            timeout=timeout)
    stop = (RAMP_NS + start_ns + len(STEP_BANDS) * band_ns) * 1e-9
    columns = read_wrdata(folder / output, t_stop=stop)
    return Startup(corner=corner.name, cpu_seconds=result.cpu_seconds,
                   **figures(columns, corner.vdd, start_ns, band_ns))


# ---------------------------------------------------------------- bias alone
# The run with the ring costs about 4 CPU seconds a simulated nanosecond,
# so the model bench runs the bias without it (the ring adds about 1 pF to
# pbias and nfix against 200 pF and 100 pF) and reads the ring's
# frequency error from the settling bias through the ring's held-bias
# sensitivities at the lock point.
BIAS_START_NS = 1000.0


def bias_deck(corner, output, start_ns=BIAS_START_NS, max_step_ps=50.0):
    """Start-up deck without the ring, band FIRST_BAND throughout."""
    vdd = corner.vdd
    stop_ns = RAMP_NS + start_ns
    statics = (decks.bits("icp", CODE, 4) | decks.bits("band", FIRST_BAND, 3) | {"force": 1, "park": 1}
               | PUMP_IDLE)
    includes = "".join(f".include {CIRCUITS / block}.sp\n" for block in BLOCKS)
    probes = " ".join(PROBES[name] for name in list(BANDS_V) + list(INFO_V))
    return f"""Junrail bias start-up from a supply ramp, force and park high, code {CODE}, band {FIRST_BAND}
{spice.include_lines(corner)}{decks.PARENTS}{includes}
Vdd vdd 0 pwl(0 0 {RAMP_NS:g}n {vdd:.4f})
{chr(10).join(_ramped(name, vdd, high) for name, high in statics.items())}
Xbias icp0 icp1 icp2 icp3 force vmid nfix pcp ncp vdd 0 bias
Xpump up upb dn dnb park force vmid nbias pcp ncp vdd 0 charge_pump
Xfilter nbias force vdd 0 loop_filter
Xdecoder band0 band1 band2 {decks.ENABLES} vdd 0 band_decoder
Xpbias nbias nfix vmid {decks.LEGS} force pbias vdd 0 pbias_gen
{decks.wire_loads([net for net in WIRE_NETS if net not in decks.PHASES and net != "vco_clk"])}
{_transient(stop_ns, max_step_ps, output, probes)}"""


def bias_settling(corner, sensitivities, frequency, folder=None, start_ns=BIAS_START_NS, name="startup"):
    """Settling of the bias from power-up, and of the ring's frequency through its sensitivities.

    sensitivities maps nbias, nfix and pbias to df/dV in Hz/V with the
    other two held, and frequency is the ring's own. Returns settle_ns
    (frequency within FREQ_BAND), the parts in ns and the CPU seconds.
    """
    folder = Path(folder or corner.folder)
    output = f"{name}.txt"
    result = spice.run_deck(folder, name, bias_deck(corner, output, start_ns), [output], merge=True)
    columns = read_wrdata(folder / output, t_stop=(RAMP_NS + start_ns) * 1e-9)
    t = columns["time"]
    t0 = RAMP_NS * 1e-9
    late = t >= t0
    t = t[late]
    window = TAIL_NS * 1e-9

    parts, error = {}, np.zeros_like(t)
    for part, band in BANDS_V.items():
        value = columns[PROBES[part]][late]
        target = None
        if part == "nbias":
            value = value - columns[PROBES["vmid"]][late]
            target = 0.0
        settled, final = settle_figure(t, value, band, window, target=target)
        parts[part] = (settled - t0) * 1e9
        if part in sensitivities:
            # nbias is forced to vmid, so its own error is that of vmid
            absolute = columns[PROBES[part]][late]
            error += sensitivities[part] * (absolute - tail_value(t, absolute, window, FLAT * band))
    settled = settle_time(t, error / frequency, 0.0, FREQ_BAND)
    return {"settle_ns": (settled - t0) * 1e9, "parts_ns": parts, "cpu_seconds": result.cpu_seconds}
