# ------------------------------------------------------------------
# pump.py  charge pump headroom, mismatch and phase error
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np

from junrail import blocks, measure, registers, spice
from junrail.measure import MeasureError

NBIAS_LOW = 0.20
NBIAS_HIGH = 0.50
SWEEP_STEP = 0.005
CODES = range(1, 16)
STATES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}
PERIOD_NS = 4.0
CYCLES = 2
# vmid comes from the bias divider, and the level set at the output is
# vdd/2. A larger gap means the divider or the deck is not as written.
VMID_TOLERANCE = 0.002


def lock_code():
    """The pump code of the lock point, which every N shares."""
    codes = set(registers.PUMP_CODE.values())
    if len(codes) != 1:
        raise MeasureError(f"the pump code table holds {sorted(codes)}, one lock code expected")
    return codes.pop()


# ---------------------------------------------------------------- decks
def _sources(vdd, code, state="up"):
    logic = STATES[state]
    lines = [f"Vicp{k} icp{k} 0 {vdd * ((code >> k) & 1):.4f}" for k in range(4)]
    lines += [f"V{pin} {pin} 0 {vdd * level:.4f}" for pin, level in zip(("up", "upb", "dn", "dnb"), logic)]
    return "\n".join(lines)


def _alters(vdd, code, state):
    alters = [f"alter Vicp{k} dc = {vdd * ((code >> k) & 1):.4f}" for k in range(4)]
    alters += [f"alter V{pin} dc = {vdd * level:.4f}" for pin, level in zip(("up", "upb", "dn", "dnb"), STATES[state])]
    return "\n".join(alters)


def _pump_body(corner, code):
    return f"""Vdd vdd 0 {corner.vdd}
{_sources(corner.vdd, code)}
Vpark park 0 0
Vforce force 0 0
Vout out 0 {corner.vdd / 2:.5f}
{blocks.bias_line()}
{blocks.instance("pump", "charge_pump", blocks.pump_nets("up", "upb", "dn", "dnb"))}
{blocks.wires(["vmid", "nfix", "pcp", "ncp"])}
{blocks.SHUNT}"""


def sweep_deck(corner, codes, prefix):
    """UP and DN current of each code with the output swept over the nbias range."""
    control = []
    for code in codes:
        for state in STATES:
            control.append(f"{_alters(corner.vdd, code, state)}\n"
                           f"dc Vout {NBIAS_LOW:.3f} {NBIAS_HIGH:.3f} {SWEEP_STEP:.3f}\n"
                           f"wrdata {prefix}_{code}_{state}.txt i(Vout) v(vmid)\n")
    return f"""{blocks.header(corner, "Junrail pump current over the nbias range")}
{_pump_body(corner, codes[0])}.control
{spice.WRDATA}{''.join(control)}.endc
.end
"""


def sweep_outputs(codes, prefix):
    return [f"{prefix}_{code}_{state}.txt" for code in codes for state in STATES]


def point_levels(vdd):
    return {"low": NBIAS_LOW, "vmid": vdd / 2, "high": NBIAS_HIGH}


def point_deck(corner, code, prefix):
    """UP and DN current of one code at the two ends of the nbias range and at vmid."""
    control = []
    for state in STATES:
        for name, level in point_levels(corner.vdd).items():
            control.append(f"{_alters(corner.vdd, code, state)}\nalter Vout dc = {level:.5f}\nop\n"
                           f"echo \"{prefix} {state} {name} $&i(Vout) $&v(vmid)\" >> {prefix}.txt\n")
    return f"""{blocks.header(corner, "Junrail pump current at three nbias levels")}
{_pump_body(corner, code)}.control
{''.join(control)}.endc
.end
"""


def on_time_deck(corner, prefix):
    """The model bench's reset on-time deck: one clock into both reference buffers, pump as load."""
    return blocks.pfd_on_time(corner, PERIOD_NS, CYCLES, prefix)


# ---------------------------------------------------------------- readers
def read_sweep(path, vdd, state):
    """Output levels and current magnitudes of one sweep, with the sign of the state checked."""
    wave = {name.lower(): values for name, values in measure.read_wrdata(path, scale="v-sweep").items()}
    for column in ("i(vout)", "v(vmid)"):
        if column not in wave:
            raise MeasureError(f"{path}: no {column} column")
    nbias, current = wave["v-sweep"], wave["i(vout)"]
    if nbias[0] > NBIAS_LOW + 1e-6 or nbias[-1] < NBIAS_HIGH - 1e-6:
        raise MeasureError(f"{path}: sweep covers {nbias[0]:.3f} to {nbias[-1]:.3f} V, "
                           f"not {NBIAS_LOW} to {NBIAS_HIGH} V")
    check_vmid(path, wave["v(vmid)"], vdd)
    return nbias, _magnitude(path, current, state)


def check_vmid(where, vmid, vdd):
    vmid = np.atleast_1d(np.asarray(vmid, dtype=float))
    if np.max(np.abs(vmid - vdd / 2)) > VMID_TOLERANCE:
        raise MeasureError(f"{where}: vmid at {np.max(vmid):.4f} V, not vdd/2 = {vdd / 2:.4f} V")


def _magnitude(where, current, state):
    # Current into the output source is positive for UP and negative for DN.
    current = np.asarray(current, dtype=float)
    sign = 1.0 if state == "up" else -1.0
    if not np.all(np.isfinite(current)) or np.any(sign * current <= 0) or np.any(np.abs(current) > 1e-3):
        raise MeasureError(f"{where}: {state} current of the wrong sign or size")
    return sign * current


def read_points(path, prefix, vdd):
    """Currents of a point deck by state and level name, in amperes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    currents = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 5 or fields[0] != prefix or fields[1] not in STATES:
            raise MeasureError(f"{path}: cannot read '{line}'")
        try:
            current, vmid = float(fields[3]), float(fields[4])
        except ValueError:
            raise MeasureError(f"{path}: '{line}' is not numeric") from None
        check_vmid(path, vmid, vdd)
        currents[(fields[1], fields[2])] = float(_magnitude(path, [current], fields[1])[0])
    expected = {(state, name) for state in STATES for name in point_levels(vdd)}
    if set(currents) != expected:
        raise MeasureError(f"{path}: holds {sorted(currents)}, {sorted(expected)} expected")
    return currents


def on_times(path, vdd, period_ns=PERIOD_NS, cycles=CYCLES):
    """UP and DN pulse widths in the last cycle, as the model bench reads them, in seconds."""
    wave = measure.read_wrdata(path, t_stop=period_ns * cycles * 1e-9)
    widths = []
    for column in ("v(up)", "v(dn)"):
        if column not in wave:
            raise MeasureError(f"{path}: no {column} column")
        highs, _ = measure.pulse_widths(wave["time"], wave[column], vdd / 2)
        rises = measure.crossings(wave["time"], wave[column], vdd / 2, "rise")
        last = highs[rises[:len(highs)] > (cycles - 1) * period_ns * 1e-9]
        if len(last) != 1:
            raise MeasureError(f"{path}: {column} has {len(last)} pulses in the last cycle, 1 expected")
        widths.append(float(last[0]))
    return tuple(widths)


# ---------------------------------------------------------------- figures
def headroom(nbias, current, vmid, low=NBIAS_LOW, high=NBIAS_HIGH):
    """Largest deviation of the current from its value at vmid over low to high, as a fraction."""
    nbias = np.asarray(nbias, dtype=float)
    current = np.asarray(current, dtype=float)
    if nbias.ndim != 1 or nbias.shape != current.shape or len(nbias) < 3:
        raise MeasureError("headroom needs matching 1-D level and current arrays of 3 points or more")
    if np.any(np.diff(nbias) <= 0):
        raise MeasureError("headroom needs increasing levels")
    if nbias[0] > low + 1e-9 or nbias[-1] < high - 1e-9 or not low < vmid < high:
        raise MeasureError(f"levels {nbias[0]:.3f} to {nbias[-1]:.3f} V do not cover {low} to {high} V about vmid")
    reference = np.interp(vmid, nbias, current)
    if not reference > 0:
        raise MeasureError("no current at vmid")
    inside = (nbias >= low - 1e-9) & (nbias <= high + 1e-9)
    return float(np.max(np.abs(current[inside] / reference - 1.0)))


def mismatch(i_up, i_dn):
    """I_up - I_dn as a share of their mean."""
    if not (i_up > 0 and i_dn > 0):
        raise MeasureError(f"currents {i_up} and {i_dn} must both be positive")
    return (i_up - i_dn) / (0.5 * (i_up + i_dn))


def static_phase_error(on_time, i_up, i_dn):
    """Feedback edge time minus reference edge time in lock, in the unit of on_time.

    The net charge of a cycle is zero in lock. With the feedback edge late
    by e, UP runs for on_time + e and DN for on_time, so e = on_time
    (I_dn - I_up) / I_up. With it early, DN runs the longer pulse and
    e = on_time (I_dn - I_up) / I_dn. The shorter current divides in both.
    """
    if not (i_up > 0 and i_dn > 0):
        raise MeasureError(f"currents {i_up} and {i_dn} must both be positive")
    if not on_time > 0:
        raise MeasureError(f"on-time {on_time} must be positive")
    return on_time * (i_dn - i_up) / min(i_up, i_dn)


def worst(values):
    """Key and value of the entry of largest magnitude."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]
