# ------------------------------------------------------------------
# spread.py  seeded decks and figures of the mismatch bench
# ------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from junrail import blocks, decks, duty, measure, pump, spice
from junrail.measure import MeasureError

# ---------------------------------------------------------------- constants
PERIOD_NS = 4.0
ALIGNED = 3                      # aligned cycles ahead of the early feedback pulse, the first unlike the rest
# ngspice's default charge tolerance (10 fC) is larger than every charge
# of the detector's nodes, so the time step would follow only its upper
# bound. At 0.01 fC the step follows the edges, and 20 ps steps gave
# charge and on-time within 0.1 ps of 2 ps steps at a fifth of the CPU.
# The trapezoidal rule then stopped at one seed's first reference edge
# (timestep too small at ref_in), where Gear's method ran with figures
# within 0.05 ps of the trapezoidal rule at 2 ps steps. Other seeds stop
# with Gear's method and run with the trapezoidal rule, so the bench
# tries both.
# A 250 ps bound gave the charge within 0.001 fC and the on-times within
# 0.05 ps of 20 ps at five seeds at tt, in half the CPU, because Newton
# needs fewer iterations a point between the edges.
CHARGE_TOL = 1e-17               # C
MAX_STEP_PS = 250
LEAD_PS = 600.0                  # feedback rise ahead of the reference
LEAD_WIDTH_PS = 500.0            # two oscillator periods at 4 GHz, so fb is low again when ref rises
EDGE_PS = 20.0
CHARGE_TOLERANCE = 0.01          # of the last aligned cycle's charge, against the one before
CHARGE_FLOOR = 1e-17             # C, 0.36 ps at the lock code's 27.5 uA, below which two cycles count as equal
RELEASE_NS = 1.0                 # after the reference edge, both outputs must be low


# ---------------------------------------------------------------- DC deck
def probe_lines(vdd):
    """One nominal ring leg unit on nfix, outside every block, so it carries no offset."""
    return (f"Vprobe probe 0 {vdd / 2:.5f}\n"
            "Nprobe_a probe nfix probe_mid 0 nmos_lvt l=20n nfin=1\n"
            "Nprobe_b probe_mid nfix 0 0 nmos_lvt l=20n nfin=1")


def currents_deck(corner, code, levels, prefix, start=None, listing=None):
    """UP and DN current of one code with out held at each level, and the fixed leg probe's current.

    start holds node voltages for a .nodeset, and listing names a file
    for every node voltage of the first operating point.
    """
    control = []
    for state in pump.STATES:
        for index, level in enumerate(levels):
            control.append(f"{pump._alters(corner.vdd, code, state)}\nalter Vout dc = {level:.5f}\nop\n"
                           f"echo \"{prefix} {state} {index} $&i(Vout) $&i(Vprobe) $&v(pcp) $&v(ncp) $&v(vmid)\" "
                           f">> {prefix}.txt\n")
    if listing:
        control[0] += f"print all > {listing}\n"
    return f"""{blocks.header(corner, "Junrail pump and fixed leg currents")}
{pump._pump_body(corner, code)}
{probe_lines(corner.vdd)}
{duty.nodeset(start) if start else ""}
.control
{''.join(control)}.endc
.end
"""


def read_currents(path, prefix, count):
    """Pump current magnitudes by (state, level index), the probe current, and the bias levels.

    The bias levels (pcp, ncp, vmid) are those of the last line, because
    the pump's gates draw no current and every line holds the same.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    currents, probes = {}, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 8 or fields[0] != prefix or fields[1] not in pump.STATES:
            raise MeasureError(f"{path}: cannot read '{line}'")
        try:
            index, current, probe = int(fields[2]), float(fields[3]), float(fields[4])
            levels = dict(zip(("pcp", "ncp", "vmid"), map(float, fields[5:8])))
        except ValueError:
            raise MeasureError(f"{path}: '{line}' is not numeric") from None
        currents[(fields[1], index)] = float(pump._magnitude(path, [current], fields[1])[0])
        probes.append(-probe)
    expected = {(state, index) for state in pump.STATES for index in range(count)}
    if set(currents) != expected:
        raise MeasureError(f"{path}: holds {sorted(currents)}, {sorted(expected)} expected")
    probes = np.array(probes)
    if not np.all(probes > 0) or np.ptp(probes) > 1e-3 * np.mean(probes):
        raise MeasureError(f"{path}: fixed leg probe reads {probes}, one positive current expected")
    return currents, float(np.mean(probes)), levels


# ---------------------------------------------------------------- transient deck
def edges(period_ns, lead_ps, width_ps):
    """Reference and feedback rise times in ns: aligned cycles, then one early feedback pulse."""
    starts = [1.0 + period_ns * cycle for cycle in range(ALIGNED + 1)]
    ref = [(start, period_ns / 2) for start in starts]
    fb = [(start, period_ns / 2) for start in starts[:ALIGNED]]
    fb.append((starts[ALIGNED] - lead_ps / 1e3, width_ps / 1e3))
    return ref, fb


def pulse_train(vdd, pulses):
    """PWL of (rise ns, width ns) pulses with EDGE_PS edges."""
    edge = EDGE_PS / 1e3
    points = ["0 0"]
    for rise, width in pulses:
        points += [f"{rise:.4f}n 0", f"{rise + edge:.4f}n {vdd:.4f}",
                   f"{rise + edge + width:.4f}n {vdd:.4f}", f"{rise + 2 * edge + width:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def charge_deck(corner, code, levels, prefix, start=True, method="gear", nodes=None, period_ns=PERIOD_NS,
                lead_ps=LEAD_PS, width_ps=LEAD_WIDTH_PS, out_shift=0.0):
    """Detector and pump with out held at vmid: aligned cycles, then a feedback pulse well ahead.

    pcp, ncp and vmid are held at the levels that the currents deck gave
    for the same seed, because the bias is static and its unit groups
    would double the deck. The path sits in xpll with the PLL's own
    instance names, so a seed draws the offsets that it draws in the
    loop deck. start gives the detector the loop decks' starting values,
    method is the integration method, nodes holds node voltages for a
    .nodeset, and out_shift moves out off vmid (V).
    """
    vdd = corner.vdd
    ref, fb = edges(period_ns, lead_ps, width_ps)
    stop = 1.0 + period_ns * (ALIGNED + 1)
    path = [
        blocks.instance("refbuf", "ref_buffer", {"in": "ref_in", "out": "ref"}),
        blocks.instance("fbbuf", "ref_buffer", {"in": "fb_in", "out": "fb"}),
        blocks.instance("pfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}),
        blocks.instance("pump", "charge_pump", blocks.pump_nets("up", "upb", "dn", "dnb")),
        blocks.wires(["ref", "fb", "up", "upb", "dn", "dnb"]),
    ]
    return f"""{blocks.header(corner, "Junrail detector and pump charge, aligned and early feedback")}
.subckt charge_path ref_in fb_in out up dn vmid pcp ncp park force vdd
{chr(10).join(path)}
.ends charge_path
Vdd vdd 0 {vdd}
Vref ref_s 0 {pulse_train(vdd, ref)}
Rref ref_s ref_in 200
Vfb fb_s 0 {pulse_train(vdd, fb)}
Rfb fb_s fb_in 200
Vpcp pcp 0 {levels["pcp"]:.6f}
Vncp ncp 0 {levels["ncp"]:.6f}
Vvmid vmid 0 {levels["vmid"]:.6f}
Vpark park 0 0
Vforce force 0 0
Vout out 0 {vdd / 2 + out_shift:.5f}
Xpll ref_in fb_in out up dn vmid pcp ncp park force vdd charge_path
{f".ic {decks.detector_start(vdd)}" if start else ""}
{duty.nodeset(nodes) if nodes else ""}
{blocks.SHUNT}.options chgtol={CHARGE_TOL:g} method={method}
.tran 1p {stop:.3f}n 0 {MAX_STEP_PS}p
.control
run
{spice.WRDATA}wrdata {prefix}.txt i(Vout) v(up) v(dn)
.endc
.end
"""


def read_charge(path, vdd, period_ns=PERIOD_NS):
    """Net charge of the last aligned cycle, UP and DN on-times there, and whether DN was released.

    Returns (charge C, on_up s, on_dn s, released). The last two aligned
    cycles must agree, or the path has not reached its regular state.
    """
    stop = (1.0 + period_ns * (ALIGNED + 1)) * 1e-9
    wave = measure.read_wrdata(path, t_stop=stop)
    for column in ("i(Vout)", "v(up)", "v(dn)"):
        if column not in wave:
            raise MeasureError(f"{path}: no {column} column")
    time = wave["time"]

    # cycles run from 1 ns ahead of each reference edge, so the early
    # feedback pulse falls in a cycle of its own
    bounds = [period_ns * cycle * 1e-9 for cycle in range(ALIGNED + 2)]
    charges = []
    for cycle in range(1, ALIGNED):
        inside = (time >= bounds[cycle]) & (time <= bounds[cycle + 1])
        charges.append(float(np.trapezoid(wave["i(Vout)"][inside], time[inside])))
    last, before = charges[-1], charges[-2]
    if abs(last - before) > max(CHARGE_TOLERANCE * abs(last), CHARGE_FLOOR):
        raise MeasureError(f"{path}: charge per cycle not yet regular, {before * 1e15:.4f} then {last * 1e15:.4f} fC")

    widths = []
    for column in ("v(up)", "v(dn)"):
        highs, _ = measure.pulse_widths(time, wave[column], vdd / 2)
        rises = measure.crossings(time, wave[column], vdd / 2, "rise")
        cycle = ALIGNED - 1
        own = highs[(rises[:len(highs)] > bounds[cycle]) & (rises[:len(highs)] < bounds[cycle + 1])]
        if len(own) != 1:
            raise MeasureError(f"{path}: {column} has {len(own)} pulses in the last aligned cycle, 1 expected")
        widths.append(float(own[0]))

    # after the early feedback pulse, both outputs low RELEASE_NS past the reference edge
    check = (1.0 + period_ns * ALIGNED + RELEASE_NS) * 1e-9
    after = time >= check
    if not np.any(after):
        raise MeasureError(f"{path}: no samples between the release check and the next cycle")
    released = bool(np.all(wave["v(dn)"][after] < vdd / 2) and np.all(wave["v(up)"][after] < vdd / 2))
    return last, widths[0], widths[1], released


# ---------------------------------------------------------------- figures
def sigma(values, nominal):
    """Sample sigma of the values as a share of the nominal."""
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2 or not nominal > 0:
        raise MeasureError("a sigma needs two values or more and a positive nominal")
    return float(np.std(values, ddof=1) / nominal)


def extremes(values):
    """Keys of the lowest and the highest value."""
    if not values:
        raise MeasureError("no values to pick extremes from")
    return min(values, key=values.get), max(values, key=values.get)


# ---------------------------------------------------------------- loop table
def read_table(path):
    """Scalars and tuning points of a committed loop table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    scalars, points, source = {}, {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            match = re.search(r"commit ([0-9a-f]{7,40})", line)
            source = source or (match.group(1) if match else None)
            continue
        try:
            if fields[0] == "point" and len(fields) == 4:
                points.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
            elif fields[0] == "icp" and len(fields) == 4:
                continue
            elif len(fields) == 2:
                scalars[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}: cannot read '{line}'") from None
    missing = {"vmid", "r1", "c1", "c2", "fast", "tau"} - set(scalars)
    if missing or not points:
        raise MeasureError(f"{path}: no {sorted(missing) or 'tuning points'}")
    return scalars, {band: sorted(rows) for band, rows in points.items()}, source


def table_icp(path, code):
    """UP and DN currents of one pump code at vmid, from a committed loop table."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "icp" and fields[1] == str(code):
            return float(fields[2]), float(fields[3])
    raise MeasureError(f"{path}: no pump currents of code {code}")


def table_locks(scalars, points, targets, step=0.020):
    """Band, nbias and Kv at the lock point of each target frequency, from the table's lock pairs.

    Search keeps the band whose frequency at vmid lies nearest the
    target, and the model bench writes a pair of points step apart
    about the lock nbias of that band.
    """
    vmid = scalars["vmid"]
    fvmid = {band: float(np.interp(vmid, *zip(*rows))) for band, rows in points.items()}
    locks = {}
    for key, target in targets.items():
        band = min(fvmid, key=lambda b: abs(fvmid[b] - target))
        rows = points[band]
        pairs = [(a, b) for k, a in enumerate(rows) for b in rows[k + 1:]
                 if abs(b[0] - a[0] - step) < 1e-4 and abs(a[0] + b[0] - 2 * vmid) > 1e-4]
        if not pairs:
            raise MeasureError(f"band {band} of the table has no lock pair for {target / 1e9:.3f} GHz")
        # settled points can land just beside the target, as the model bench's own pairs do
        pairs.sort(key=lambda pair: abs((pair[0][1] + pair[1][1]) / 2 - target))
        (n0, f0), (n1, f1) = pairs[0]
        kv = (f1 - f0) / (n1 - n0)
        locks[key] = (band, n0 + (target - f0) / kv, kv)
    return locks
