#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  block measurements, loop model and transistor loop
# ------------------------------------------------------------------
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import blocks, corrector, decks, isf, measure, mismatch, model, registers, spice, startup, timedomain  # noqa: E402
from junrail.rawfile import noise_by_device  # noqa: E402

F_REF = 250e6
N_VALUES = (12, 14, 16, 18)
NOISE_N = 16
BANDS = range(8)
FIRST_BAND = 5                   # the loop form's first band at vmid, N = 16 at tt and ff
NBIAS_RANGE = (0.20, 0.50)
KV_PRIOR = 1.25                  # Kv/f, 1/V, for the first guess of the lock nbias
LOCK_STEP = 0.010                # V, either side of the lock point
SENSE_STEP = 0.010               # V, held-bias sensitivities
TABLE_ENDS = (0.10, 0.55)        # V, more table points in the bands that search keeps
SLOPE_STEP = 0.020               # V, above vmid, second point of the other bands
TABLE_CODES = range(1, 16)
NUDGE, NUDGES = 0.0005, 2         # V, tries of the settled points
NO_LOCK_US = 6.0                 # the real-number run's own limit

TUNE_NS = 2.0
TUNE_FROM_NS = 0.5
TUNE_STEP_PS = 3

KICKS = 24
KICK_SPACING = 3 + 1 / KICKS     # periods, so the kicks step through the cycle
KICK_SHARE = 0.02                # of the charge a stage moves each cycle
KICK_START_NS = 0.3
FREE_PERIODS = 3.5              # free-running periods before the first kick
ISF_STEPS = 200                  # time steps a cycle
SNAPSHOTS = 16
HARMONICS = 6

L_REF_DBC = -150.0
F_LOW, F_HIGH = 10e3, 100e6
UNIT_CURRENT = 2e-6
CELSIUS = {"tt": 25.0, "ss": 125.0, "ff": -40.0}
COLD, HOT = -40.0, 125.0
CROSSING_SUPPLIES = (0.665, 0.735)

# noise groups, by instance prefix of the bias deck
GROUPS = {
    "vmid":  ("r.xbias.rmidtop", "r.xbias.rmidbot"),
    "nfix":  ("n.xbias.", "r.xbias."),
    "pbias": ("n.xpbias.", "r.xpbias."),
}


@dataclass
class Point:
    nbias: float
    frequency: float
    pbias: float
    nfix: float
    ring_current: float


@dataclass
class Lock:
    n: int
    band: int
    nbias: float
    kv: float
    pbias: float
    nfix: float
    ring_current: float
    points: list = field(default_factory=list)
    fast: float = 0.0
    kv_fast: float = 0.0
    k_pbias: float = 0.0
    k_nfix: float = 0.0
    period: float = 0.0
    replica: tuple = field(default=None)
    dynamics: model.Dynamics = None
    tau: float = 0.0
    leakage: dict = field(default_factory=dict)


def temperature(corner):
    value = os.environ.get("SIGNOFF_TEMP")
    celsius = float(value) if value else CELSIUS[corner.name]
    return celsius + 273.15


def window(wave, column, level, start, stop):
    edges = measure.crossings(wave["time"], wave[column], level, "rise")
    return edges[(edges >= start) & (edges <= stop)]


# ---------------------------------------------------------------- oscillator, settled
def settled_points(corner, band, levels, name):
    outputs = [f"{name}_{index}.txt" for index in range(len(levels))]
    levels, _ = blocks.run_settled(corner, band, levels, TUNE_NS, TUNE_STEP_PS, name, NUDGE, NUDGES)

    points = []
    for level, output in zip(levels, outputs):
        wave = measure.read_wrdata(corner.folder / output, t_stop=TUNE_NS * 1e-9)
        edges = window(wave, "v(clk)", corner.vdd / 2, TUNE_FROM_NS * 1e-9, TUNE_NS * 1e-9)
        late = wave["time"] >= TUNE_FROM_NS * 1e-9
        points.append(Point(level, measure.frequency(edges), float(np.mean(wave["v(pbias)"][late])),
                            float(np.mean(wave["v(nfix)"][late])), float(abs(np.mean(wave["i(vring)"][late])))))
    return points


def band_at_vmid(corner, band):
    """Settled frequency of a band at vmid, and the point it came from."""
    # A point nudged off vmid is carried back on the prior slope.
    point, = settled_points(corner, band, [corner.vdd / 2], f"vmid{band}")
    return point.frequency * (1 + KV_PRIOR * (corner.vdd / 2 - point.nbias)), point


def search_bands(corner, values):
    """Frequency at vmid of every band, and the band that search keeps for each N."""
    fvmid, table = {}, {}
    for band in BANDS:
        fvmid[band], point = band_at_vmid(corner, band)
        table[band] = [(point.nbias, point.frequency)]
    chosen = {n: min(BANDS, key=lambda band: abs(fvmid[band] - n * F_REF)) for n in values}
    return fvmid, chosen, table


def bracket_band(corner, n, start=FIRST_BAND):
    """The band that search keeps for N, from the bands on either side of N f_ref.

    The bands rise in frequency at vmid, so the nearest lies next to the
    target, and bands are measured from start towards it until the target
    is bracketed or an end band is reached.
    """
    target = n * F_REF
    fvmid = {start: band_at_vmid(corner, start)[0]}
    band = start
    step = 1 if fvmid[start] < target else -1
    while band + step in BANDS and (fvmid[band] < target) == (step > 0):
        band += step
        fvmid[band] = band_at_vmid(corner, band)[0]
    ordered = [fvmid[key] for key in sorted(fvmid)]
    if any(high <= low for low, high in zip(ordered, ordered[1:])):
        raise measure.MeasureError(f"band frequencies at vmid do not rise with the band: {fvmid}")
    return fvmid, {n: min(fvmid, key=lambda key: abs(fvmid[key] - target))}


def lock_points(corner, fvmid, chosen):
    """Settled Kv and bias at the lock point of every N in its search band."""
    vmid = corner.vdd / 2
    locks = {}
    for n in chosen:
        band, target = chosen[n], n * F_REF
        guess = vmid + (target / fvmid[band] - 1) / KV_PRIOR
        levels = [guess - LOCK_STEP, guess + LOCK_STEP]
        low, high = settled_points(corner, band, levels, f"lock{n}")
        kv = (high.frequency - low.frequency) / (high.nbias - low.nbias)
        if kv <= 0:
            raise measure.MeasureError(f"N = {n}, band {band}: settled Kv of {kv:.4g} Hz/V is not positive")
        nbias = low.nbias + (target - low.frequency) / kv
        if not NBIAS_RANGE[0] <= nbias <= NBIAS_RANGE[1]:
            raise measure.MeasureError(f"N = {n}, band {band}: lock needs nbias = {nbias:.4f} V, outside the pump's range")
        if abs(nbias - guess) > 3 * LOCK_STEP:
            low, high = settled_points(corner, band, [nbias - LOCK_STEP, nbias + LOCK_STEP], f"lock{n}b")
            kv = (high.frequency - low.frequency) / (high.nbias - low.nbias)
            nbias = low.nbias + (target - low.frequency) / kv
        share = (nbias - low.nbias) / (high.nbias - low.nbias)
        blend = lambda a, b: a + share * (b - a)  # noqa: E731
        locks[n] = Lock(n, band, nbias, kv, blend(low.pbias, high.pbias), blend(low.nfix, high.nfix),
                        blend(low.ring_current, high.ring_current),
                        points=[(low.nbias, low.frequency), (high.nbias, high.frequency)])
    return locks


# ---------------------------------------------------------------- oscillator, bias held
def held_frequencies(corner, band, runs, name, run_ns=TUNE_NS, step_ps=TUNE_STEP_PS, kicks=None, columns=None):
    text = blocks.held_ring(corner, band, runs, run_ns, step_ps, name, kicks=kicks, columns=columns)
    outputs = [f"{name}_{index}.txt" for index in range(len(runs))]
    # The joined deck's operating point once diverged (ff, lock point of N = 18,
    # "timestep too small" at the first time point), so the same circuit
    # with its units apart is the fallback.
    try:
        spice.run_deck(corner.folder, name, text, outputs, merge=True)
    except spice.SpiceError as error:
        print(f"# {name}: {error}, run again with the units apart")
        spice.run_deck(corner.folder, name, text, outputs)
    return [measure.read_wrdata(corner.folder / output, t_stop=run_ns * 1e-9) for output in outputs]


def sensitivities(corner, lock, with_nfix):
    base = (lock.nbias, lock.nfix, lock.pbias)
    runs = [base, (lock.nbias + SENSE_STEP, lock.nfix, lock.pbias), (lock.nbias, lock.nfix, lock.pbias + SENSE_STEP)]
    if with_nfix:
        runs.append((lock.nbias, lock.nfix + SENSE_STEP, lock.pbias))
    waves = held_frequencies(corner, lock.band, runs, f"held{lock.n}")
    vmid = corner.vdd / 2
    frequencies = [measure.frequency(window(wave, "v(clk)", vmid, TUNE_FROM_NS * 1e-9, TUNE_NS * 1e-9)) for wave in waves]
    lock.period = 1 / frequencies[0]

    # Static current into each held bias node, mostly gate current, from the
    # start of the run. A mean over the running cycles cannot resolve it:
    # 1.5 ns of a ring still settling moves about a femtocoulomb through the
    # gate capacitance, which reads as hundreds of nanoamperes.
    for net in ("nbias", "nfix", "pbias"):
        lock.leakage[net] = -float(waves[0][f"i(v{net})"][0])
    lock.kv_fast = (frequencies[1] - frequencies[0]) / SENSE_STEP
    lock.k_pbias = (frequencies[2] - frequencies[0]) / SENSE_STEP
    if with_nfix:
        lock.k_nfix = (frequencies[3] - frequencies[0]) / SENSE_STEP
    return frequencies[0]


def replica_response(corner, lock, snapshot, prefix):
    """pbias over nbias through the replica loop, and the bias noise referred to frequency."""
    text = blocks.bias_response(corner, lock.band, lock.nbias, snapshot, lock.k_nfix, lock.k_pbias, prefix)
    spice.run_deck(corner.folder, prefix, text, [f"{prefix}_ac.txt", f"{prefix}_noise.raw"], merge=True)
    wave = measure.read_wrdata(corner.folder / f"{prefix}_ac.txt", scale="frequency")
    response = wave["pbias_re"] + 1j * wave["pbias_im"]
    return wave["frequency"], response


def fit_dynamics(lock, frequency, response):
    """D(s) = (Kv_fast + K_p H(s)) / D(0), fitted as a fast share and one pole."""
    total = lock.kv_fast + lock.k_pbias * response
    dynamics = total / total[0]
    fast = lock.kv_fast / total[0].real
    slow = (dynamics - fast) / (1 - fast)

    # one pole: slow = 1 / (1 + j w tau), fitted where the slow part is above 0.1
    usable = np.abs(slow) > 0.1
    w = 2 * np.pi * frequency[usable]
    taus = np.geomspace(1e-10, 1e-4, 400)
    errors = [np.sum(np.abs(slow[usable] - 1 / (1 + 1j * w * tau)) ** 2) for tau in taus]
    tau = float(taus[int(np.argmin(errors))])
    lock.tau = tau
    lock.dynamics = model.fast_slow(fast, tau)
    lock.replica = (frequency, dynamics)
    worst = np.max(np.abs(dynamics[usable] - lock.dynamics.response(frequency[usable])))
    return fast, tau, float(worst), float(total[0].real)


# ---------------------------------------------------------------- ring noise
def ring_isf(corner, lock):
    """Impulse sensitivity of ph0 from charge kicks, and snapshots of one free cycle."""
    period = lock.period
    charge = KICK_SHARE * lock.ring_current / 5 / (1 / period)
    start = KICK_START_NS * 1e-9 + FREE_PERIODS * period
    kicks = isf.kick_times(start, period, KICKS, KICK_SPACING)
    stop_ns = (kicks[-1] + 5 * period) * 1e9
    step_ps = period / ISF_STEPS * 1e12
    charges = isf.kick_charges(KICKS, charge)
    wave = held_frequencies(corner, lock.band, [(lock.nbias, lock.nfix, lock.pbias)], "isf", run_ns=round(stop_ns, 3),
                            step_ps=round(step_ps, 3), kicks=isf.kick_pwl(kicks, charges, 4e-12),
                            columns=[f"v({net})" for net in blocks.PHASES])[0]
    level = corner.vdd / 2
    edges = measure.crossings(wave["time"], wave["v(ph0)"], level, "rise")
    free = edges[(edges > KICK_START_NS * 1e-9) & (edges < start)]
    if len(free) < 3:
        raise measure.MeasureError(f"{len(free)} free-running edges before the first kick")
    period = float(np.mean(np.diff(free)))
    positions, gamma = isf.isf_from_edges(edges, kicks, period, charges)

    # snapshots of every phase node through one free cycle
    times = free[-2] + period * np.arange(SNAPSHOTS) / SNAPSHOTS
    snapshots = [[float(np.interp(time, wave["time"], wave[f"v({net})"])) for net in blocks.PHASES] for time in times]
    return period, charge, positions, gamma, snapshots


def ring_noise(corner, lock, period, positions, gamma, snapshots, offsets):
    fit, residual = isf.fourier_fit(positions, gamma, HARMONICS)
    x = np.arange(SNAPSHOTS) / SNAPSHOTS
    text = blocks.ring_noise_snapshots(corner, lock.band, (lock.nbias, lock.nfix, lock.pbias), snapshots, "ringnoise")
    spice.run_deck(corner.folder, "ringnoise", text, [f"ringnoise_{k}.raw" for k in range(SNAPSHOTS)])

    stage = {}
    held = []
    for index in range(SNAPSHOTS):
        frequency, devices = noise_by_device(corner.folder / f"ringnoise_{index}.raw", "n.xring.")
        held.append(sum(density**2 for density in devices.values()))
        for name, density in devices.items():
            if name.startswith(blocks.DRIVER_PREFIX):
                stage.setdefault(name, np.zeros((SNAPSHOTS, len(frequency))))[index] = density**2
    if not stage:
        raise measure.MeasureError(f"no device of {blocks.DRIVER_PREFIX} in the ring noise")
    carrier = 1 / period
    sources = []
    for psd in stage.values():
        at_offsets = np.array([np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(row))) for row in psd])
        at_carrier = np.array([np.exp(np.interp(np.log(carrier), np.log(frequency), np.log(row))) for row in psd])
        sources.append(model.DeviceNoise(at_offsets, at_carrier))
    share = float(np.mean([sum(p[k] for p in stage.values()) / held[k] for k in range(SNAPSHOTS)], axis=0)[0])
    s_phi = model.ring_phase_noise(offsets, carrier, x, fit(x), sources, 5)
    return s_phi, residual, share, len(stage)


def bias_noise(corner, prefix, offsets):
    """Frequency noise (Hz^2/Hz) of nfix, pbias and vmid, each group from its own devices."""
    frequency, devices = noise_by_device(corner.folder / f"{prefix}_noise.raw", "")
    psd = {group: np.zeros(len(frequency)) for group in GROUPS}
    for name, density in devices.items():
        for group, heads in GROUPS.items():
            if name.startswith(heads):
                psd[group] += density**2
                break
    return {group: np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(values, 1e-60))))
            for group, values in psd.items()}


# ---------------------------------------------------------------- pump, detector, filter
def pump_currents(corner, outputs):
    codes = range(1, 16)
    # Joined units also keep the operating point at ff, which the deck with
    # every pump and bias unit apart failed to find for one code.
    text, _ = mismatch.merged_units(blocks.pump_currents(corner, codes, outputs, "icp"), corner.folder)
    path = corner.folder / "icp.txt"
    path.unlink(missing_ok=True)
    spice.run_deck(corner.folder, "icp", text, ["icp.txt"])
    table = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 5 or fields[0] != "icp":
            raise measure.MeasureError(f"icp.txt: cannot read '{line}'")
        current = float(fields[4])
        if not abs(current) < 1e-3:
            raise measure.MeasureError(f"icp.txt: '{line}' is not a pump current")
        table[(int(fields[1]), fields[2], round(float(fields[3]), 5))] = current
    expected = len(codes) * 2 * len(outputs)
    if len(table) != expected:
        raise measure.MeasureError(f"icp.txt holds {len(table)} currents, {expected} expected")
    return table


def pump_noise(corner, code, output, on_time):
    spice.run_deck(corner.folder, "pumpnoise", blocks.pump_noise(corner, code, output, "pumpnoise"), ["pumpnoise.raw"])
    frequency, devices = noise_by_device(corner.folder / "pumpnoise.raw", "")
    total = sum(density**2 for density in devices.values())
    return frequency, total * on_time * F_REF


def pfd_on_time(corner, vdd=None, celsius=None, name="pfd"):
    """UP and DN widths with the edges aligned, at the corner or at another supply or temperature."""
    period_ns, cycles = 4.0, 3
    if vdd is not None:
        corner = replace(corner, vdd=vdd)
    text = blocks.pfd_on_time(corner, period_ns, cycles, name)
    if celsius is not None:
        includes = spice.include_lines(corner)
        text = text.replace(includes, f"{includes}.temp {celsius:g}\n", 1)
    spice.run_deck(corner.folder, name, text, [f"{name}.txt"], merge=True)
    wave = measure.read_wrdata(corner.folder / f"{name}.txt", t_stop=period_ns * cycles * 1e-9)
    level = corner.vdd / 2
    widths = []
    for column in ("v(up)", "v(dn)"):
        highs, _ = measure.pulse_widths(wave["time"], wave[column], level)
        rises = measure.crossings(wave["time"], wave[column], level, "rise")
        last = highs[rises[:len(highs)] > (cycles - 1) * period_ns * 1e-9]
        if len(last) != 1:
            raise measure.MeasureError(f"{column}: {len(last)} pulses in the last cycle, 1 expected")
        widths.append(float(last[0]))
    return widths


def pfd_crossings(corner):
    """On-times at the crossings of the specification's ranges that the corner's run reaches.

    The reset ramp trades process against temperature, so a slow or fast
    run is repeated at the far end of the temperature range, and a typical
    one at both ends of the supply range.
    """
    if corner.name == "tt":
        return {f"vdd {vdd:.3f} V": pfd_on_time(corner, vdd=vdd, name=f"pfd_{k}")
                for k, vdd in enumerate(CROSSING_SUPPLIES)}
    celsius = temperature(corner) - 273.15
    far = COLD if celsius > (COLD + HOT) / 2 else HOT
    return {f"{far:g} C": pfd_on_time(corner, celsius=far, name="pfd_0")}


def filter_values(corner):
    spice.run_deck(corner.folder, "filter", blocks.filter_impedance(corner, "filter"), ["filter.txt"])
    wave = measure.read_wrdata(corner.folder / "filter.txt", scale="frequency")
    s = 2j * np.pi * wave["frequency"]
    impedance = wave["z_re"] + 1j * wave["z_im"]

    # Y = s C2 + 1 / (R + 1 / (s C1)): C2 from the top of the sweep, then R and
    # C1 from the series branch at mid band, then C2 again without that branch
    admittance = 1 / impedance
    c2 = admittance[-1].imag / s[-1].imag
    middle = len(s) // 2
    for _ in range(3):
        branch = 1 / (admittance[middle] - s[middle] * c2)
        r, c1 = branch.real, -1 / (s[middle].imag * branch.imag)
        c2 = (admittance[-1] - 1 / (r + 1 / (s[-1] * c1))).imag / s[-1].imag
    fitted = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    if np.max(np.abs(fitted / impedance - 1)) > 0.01:
        raise measure.MeasureError("the loop filter is not R in series with C1, beside C2")
    return float(r), float(c1), float(c2)


# ---------------------------------------------------------------- main
def main():
    loop_form = "--loop" in sys.argv
    corner = spice.corner_from_env()
    vmid = corner.vdd / 2
    print(f"# {'loop' if loop_form else 'model'} bench at {corner.name}")

    # oscillator, for N = 16 alone in the loop form
    if loop_form:
        fvmid, chosen = bracket_band(corner, NOISE_N)
    else:
        fvmid, chosen, table = search_bands(corner, N_VALUES)
    for band in sorted(fvmid):
        print(f"band{band}_fvmid_ghz = {fvmid[band] / 1e9:.4f}")
    locks = lock_points(corner, fvmid, chosen)
    for n, lock in locks.items():
        sensitivities(corner, lock, with_nfix=(n == NOISE_N))
        print(f"n{n}_band = {lock.band}")
        print(f"n{n}_nbias_v = {lock.nbias:.4f}")
        print(f"n{n}_kv_ghz_per_v = {lock.kv / 1e9:.4f}")
        print(f"n{n}_kv_fast_ghz_per_v = {lock.kv_fast / 1e9:.4f}")
        print(f"n{n}_kpbias_ghz_per_v = {lock.k_pbias / 1e9:.4f}")
        for net, current in lock.leakage.items():
            print(f"n{n}_{net}_static_load_na = {current * 1e9:.3f}")

    # replica loop dynamics, and bias noise at N = 16
    rest = [0.0, corner.vdd, 0.0, corner.vdd, 0.0]
    for n, lock in locks.items():
        frequency, response = replica_response(corner, lock, rest, f"bias{n}")
        fast, tau, worst, kv_sum = fit_dynamics(lock, frequency, response)
        lock.fast = fast
        print(f"n{n}_fast_share = {fast:.4f}")
        print(f"n{n}_replica_tau_ns = {tau * 1e9:.3f}")
        print(f"n{n}_dynamics_fit_error = {worst:.4f}")
        print(f"n{n}_kv_from_sensitivities_ghz_per_v = {kv_sum / 1e9:.4f}")

    # pump, detector and filter
    on_up, on_dn = pfd_on_time(corner)
    print(f"pfd_on_up_ps = {on_up * 1e12:.2f}")
    print(f"pfd_on_dn_ps = {on_dn * 1e12:.2f}")
    if not loop_form:
        widths = [on_up, on_dn]
        for case, (up, dn) in pfd_crossings(corner).items():
            print(f"# detector at {case}: on-time UP {up * 1e12:.2f} ps, DN {dn * 1e12:.2f} ps")
            widths += [up, dn]
        print(f"pfd_on_min_ps = {min(widths) * 1e12:.2f}")
        print(f"pfd_on_max_ps = {max(widths) * 1e12:.2f}")
    outputs = sorted({0.25, round(vmid, 5), 0.45} | {round(float(lock.nbias), 5) for lock in locks.values()})
    currents = pump_currents(corner, outputs)
    for code in range(1, 16):
        for state in ("up", "dn"):
            row = " ".join(f"{abs(currents[(code, state, level)]) * 1e6:7.3f}" for level in outputs)
            print(f"# icp code {code:2d} {state}: {row} uA at nbias {' '.join(f'{level:.4f}' for level in outputs)} V")
    r, c1, c2 = filter_values(corner)
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")

    # loop per N
    loops = {}
    for n, lock in locks.items():
        code = registers.PUMP_CODE[n]
        level = round(lock.nbias, 5)
        up, dn = abs(currents[(code, "up", level)]), abs(currents[(code, "dn", level)])
        loops[n] = model.LoopParameters(icp=(up + dn) / 2, r=r, c1=c1, c2=c2, n=n, kv=lock.kv, f_ref=F_REF,
                                        dynamics=lock.dynamics)
        print(f"n{n}_icp_ua = {(up + dn) / 2 * 1e6:.4f}")
        print(f"n{n}_icp_mismatch_pct = {100 * (up - dn) / ((up + dn) / 2):.3f}")
        print(f"n{n}_bw_mhz = {model.bandwidth_hz(loops[n]) / 1e6:.4f}")
        print(f"n{n}_peaking_db = {model.peaking_db(loops[n]):.4f}")
    if loop_form:
        run_loop(corner, locks[NOISE_N], loops[NOISE_N], currents, (on_up + on_dn) / 2)
        return
    spread = model.loop_spread(list(loops.values()))
    print(f"bw_min_mhz = {spread.least_bandwidth_hz / 1e6:.4f}")
    print(f"bw_max_mhz = {spread.greatest_bandwidth_hz / 1e6:.4f}")
    print(f"peaking_max_db = {spread.greatest_peaking_db:.4f}")

    # noise at N = 16
    lock, loop = locks[NOISE_N], loops[NOISE_N]
    offsets = np.geomspace(F_LOW, F_HIGH, 81)
    period, charge, positions, gamma, snapshots = ring_isf(corner, lock)
    print(f"isf_kick_fc = {charge * 1e15:.4f}")
    print(f"isf_gamma_peak_rad_per_pc = {np.max(np.abs(gamma)) / 1e12:.3f}")
    s_ring, residual, share, devices = ring_noise(corner, lock, period, positions, gamma, snapshots, offsets)
    print(f"isf_fit_residual = {residual:.4f}")
    print(f"ring_stage_devices = {devices}")
    print(f"ring_noise_stage_share = {share:.4f}")
    print(f"ring_pn_1mhz_dbc = {10 * np.log10(np.interp(1e6, offsets, s_ring) / 2):.2f}")

    frequency, s_pump = pump_noise(corner, registers.PUMP_CODE[NOISE_N], lock.nbias, (on_up + on_dn) / 2)
    s_pump = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(s_pump)))
    bias = bias_noise(corner, f"bias{NOISE_N}", offsets)

    sources = {
        "reference": model.reference_noise(loop, offsets, L_REF_DBC),
        "pump": model.pump_noise(loop, offsets, s_pump),
        "resistor": model.resistor_noise(loop, offsets, temperature(corner)),
        "ring": model.oscillator_noise(loop, offsets, s_ring),
    }
    for group, s_f in bias.items():
        sources[group] = model.oscillator_input_noise(loop, offsets, s_f, 1.0)

    # The corrector moves clk's rising edge, which the divider counts, so
    # its noise is a phase source inside the loop, with the oscillator's
    # transfer. The buffer's bias resistors are counted with it.
    slope = corrector.duty_slope(corner, lock.band, lock.nbias, lock.nfix, lock.pbias, frequency=NOISE_N * F_REF)
    running = corrector.loop_gain(corner, slope)
    stopped = corrector.stopped_loop(corner)
    edges = corrector.noise(corner, slope)
    print(f"corrector_duty_slope_pct_per_v = {100 * slope.duty_per_dcc:.3f}")
    print(f"corrector_edge_ps_per_mv = {abs(slope.edge_per_dcc) * 1e9:.5f}")
    print(f"corrector_dc_gain = {running.dc_gain:.1f}")
    print(f"corrector_ugf_mhz = {running.ugf / 1e6:.3f}")
    print(f"corrector_phase_margin_deg = {running.phase_margin:.2f}")
    print(f"corrector_dcc_v = {running.dcc:.4f}")
    print(f"corrector_power_mw = {running.power * 1e3:.4f}")
    print(f"corrector_stopped_loop_gain = {abs(stopped.loop_gain):.3e}")
    print(f"corrector_stopped_parked = {1 if stopped.clamped else 0}")
    print(f"corrector_edge_noise_ps = {edges.rms * 1e12:.4f}")
    sources["corrector"] = model.oscillator_noise(loop, offsets, edges.phase_psd(offsets, NOISE_N * F_REF))
    shares, total = model.jitter_shares(offsets, sources, NOISE_N * F_REF, F_LOW, F_HIGH)
    print(f"# jitter from {F_LOW:.0f} Hz to {F_HIGH:.0f} Hz at {NOISE_N * F_REF / 1e9:.1f} GHz, "
          f"reference floor assumed at {L_REF_DBC:.0f} dBc/Hz")
    for name, value in shares.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_rms_ps = {total * 1e12:.4f}")
    np.savetxt(corner.folder / "phase_noise.txt", np.column_stack([offsets] + list(sources.values())),
               header="offset_hz " + " ".join(sources), comments="")

    # cold start and lost reference, real-number loop around the controller.
    # Counts of 32 cycles can tip search to a neighbour of the band nearest
    # in frequency, so the neighbours get the whole tuning range too.
    # The other bands are only counted at vmid, and a second point gives
    # their slope.
    kept = {band + shift for band in chosen.values() for shift in (-1, 0, 1)} & set(BANDS)
    for band in BANDS:
        levels = list(TABLE_ENDS) if band in kept else [vmid + SLOPE_STEP]
        table[band] += [(point.nbias, point.frequency)
                        for point in settled_points(corner, band, levels, f"table{band}")]
    for lock in locks.values():
        table[lock.band] += lock.points
    pump = {code: (abs(currents[(code, "up", round(vmid, 5))]), abs(currents[(code, "dn", round(vmid, 5))]))
            for code in TABLE_CODES}
    time_domain(corner, table, (r, c1, c2), (on_up + on_dn) / 2, locks[NOISE_N], pump)


# ---------------------------------------------------------------- cold start and lost reference
def time_domain(corner, table, filter_values, t_on, lock, pump):
    """Cold start to the lock flag and last reference edge to lor, worst over N."""
    path = corner.folder / "loop_table.txt"
    timedomain.write_table(path, corner.vdd / 2, filter_values, t_on, lock.fast, lock.tau, pump, table,
                           notes=[f"loop table of the {corner.name} corner, written by the model bench",
                                  f"replica dynamics from the lock point of N = {lock.n}, pump currents at vmid"])
    image = timedomain.compile_bench(corner.folder)
    lock_times, lor_periods = [], []
    for n in N_VALUES:
        figures, failures = timedomain.run_case(image, corner.folder, "reference_stop", path, n, log_name=f"lor{n}")
        for line in failures:
            print(f"# N = {n}: {line}")
        locked = not any("no lock before" in line for line in failures)
        lock_us = figures["lock_time_ns"] / 1e3 if locked else NO_LOCK_US
        if not locked:
            print(f"# N = {n}: no lock flag, so the lock time is printed as the run's limit of {NO_LOCK_US} us")
        if figures["lor_periods"] >= 1e3:
            print(f"# N = {n}: no lor within 32 reference periods")
        print(f"n{n}_lock_time_us = {lock_us:.4f}")
        print(f"n{n}_search_band = {int(figures['band'])}")
        print(f"n{n}_lor_periods = {figures['lor_periods']:.3f}")
        print(f"n{n}_c1_droop_mv = {figures.get('c1_droop_mv', float('nan')):.3f}")
        lock_times.append(lock_us)
        lor_periods.append(figures["lor_periods"])

    # The real-number loop starts its search at the end of the start wait.
    # Where the measured settling of the bias is longer, search would have
    # to wait that much more, and the lock time carries the difference.
    sensitivities = {"nbias": lock.kv_fast, "nfix": lock.k_nfix, "pbias": lock.k_pbias}
    settling = startup.bias_settling(corner, sensitivities, 1 / lock.period)
    for part, value in settling["parts_ns"].items():
        print(f"start_{part}_ns = {value:.1f}")
    wait_ns = timedomain.start_cycles() * timedomain.T_REF * 1e9
    shortfall = max(0.0, settling["settle_ns"] - wait_ns)
    print(f"start_settle_ns = {settling['settle_ns']:.1f}")
    print(f"start_wait_ns = {wait_ns:.1f}")
    if shortfall:
        print(f"# the bias settles {shortfall:.0f} ns after the start wait ends, added to every lock time")
    print(f"lock_time_us = {measure.worst_max(lock_times) + shortfall / 1e3:.4f}")
    print(f"lor_periods = {measure.worst_max(lor_periods):.3f}")


# ---------------------------------------------------------------- whole transistor loop
PHASE_STEP = 100e-12
PROBE_NS = 2.0
PRERUN_NS = 8.0
PRERUNS = 4
CHARGE_CYCLES = 4
CHARGE_TOLERANCE = 0.01          # of the last cycle's charge, between the last two cycles
CHARGE_FLOOR = 1e-19             # C, below which two cycles count as equal


def pump_charge(corner, code, output):
    """Net charge into out per reference cycle at zero phase error, with the last two cycles equal.

    The bias has no ring to wait for, so its operating point is its
    settled state, and only the detector's first cycle differs: in scratch
    runs of 40 cycles at tt and ss, at both wire loads, it differed from
    the second by up to 0.034 fC, and the second to the 39th cycles
    agreed within 0.0003 fC.
    """
    period_ns = 1e9 / F_REF
    text = blocks.pump_charge(corner, code, output, period_ns, CHARGE_CYCLES, "charge")
    seed = pump_seed()
    text, _ = mismatch.merged_units(text, corner.folder, keep=() if seed is None else PUMP_BLOCKS)
    if seed is not None:
        text = seeded(text, seed)
    # With the unit-built replica amplifier the trapezoidal rule stopped at
    # ss on the third reference edge (timestep too small at the ideal
    # source on out), so the run is made again with Gear's method.
    try:
        spice.run_deck(corner.folder, "charge", text, ["charge.txt"])
    except spice.SpiceError as error:
        print(f"# charge: {error}, run again with Gear's method")
        text = re.sub(r"^(\.tran .*)$", r".options method=gear\n\1", text, count=1, flags=re.MULTILINE)
        spice.run_deck(corner.folder, "charge", text, ["charge.txt"])
    wave = measure.read_wrdata(corner.folder / "charge.txt", t_stop=period_ns * CHARGE_CYCLES * 1e-9)
    time, current = wave["time"], wave["i(Vout)"]
    charges = []
    for cycle in range(CHARGE_CYCLES):
        inside = (time >= cycle * period_ns * 1e-9) & (time <= (cycle + 1) * period_ns * 1e-9)
        # i(Vout) flows from out into the source, so charge the pump gives out is positive
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    print("pump_charge_cycles_fc = " + " ".join(f"{charge * 1e15:.4f}" for charge in charges))
    last, before = charges[-1], charges[-2]
    if abs(last - before) > max(CHARGE_TOLERANCE * abs(last), CHARGE_FLOOR):
        raise measure.MeasureError(f"the pump's charge per cycle is not yet regular: {before * 1e15:.4f} "
                                   f"then {last * 1e15:.4f} fC")
    return last


PRERUN_REF_NS = 1.0
SNAPSHOT_NS = 4.0
SNAPSHOT_DELAYS = (3e-12, 6e-12, 10e-12, 15e-12)
CLEAR_AFTER = 20e-12             # s, a clearing reference pulse after an early feedback edge
EXTEND_NS = 4.0                  # one reference period more for each extended pre-run
EXTENSIONS = 4
REGULAR_TOLERANCE = 1e-12        # s, two feedback periods equal to N / f
LEAST_GAP = 1e-9                 # s, room for a clearing pulse ahead of the chosen edge
START_NS = 0.02                  # short runs that try an operating point
FREQUENCY_TOLERANCE = 3e-4
RUN_NS = 200.0
TAIL_FROM_NS = 60.0
SLOWEST_MARGIN = 1.5             # on the model's slowest closed-loop time constant, beyond its 20 % agreement
WHOLE_LIMIT_MIN = 30.0
# The form is fixed by corner from recorded probes, never by the load of
# the machine that runs the bench. The closed run took 17.1 minutes of one
# core at tt and 15.4 at ss in the clean-clone run of commit dcb01e9, and
# the whole loop at ff projected 55 minutes there (61 to 81 in earlier
# runs). A projection moves by a quarter with the machine's load, and
# with a failed first operating point the tt probe projected 4.7 minutes
# for that 17.1, so the bench prints the projection and says when it
# disagrees, and the form stays.
FORMS = {"tt": "whole", "ss": "whole", "ff": "two-run"}
POWER_CYCLES = 10
POWER_SPLIT_TOLERANCE = 0.005    # of power_mw, the blocks' sum
# At ff the ring's dummy loads switch in a few picoseconds, and with a
# 5 ps largest step the transient stops at one of them with "timestep too
# small" within 2 ns. The settling run, which has no ring, stopped the
# same way at 545 ns with 5 ps, so it runs at 2 ps there too.
MAX_STEP = {"ff": "2p"}
# A study run with --seed (or JUNRAIL_SEED) offsets every device of these
# blocks, or of those that JUNRAIL_SEED_BLOCKS names. Their units stay
# apart, and every other block's units are merged, because the duty
# corrector unmerged runs about 35 times slower.
PUMP_BLOCKS = ("charge_pump", "bias", "pfd")
SEED_BLOCKS = ("charge_pump", "bias", "pfd", "pbias_gen", "ring_vco")


def loop_inputs(lock, park):
    n = lock.n
    values = (blocks.bits("band", lock.band, 3) | blocks.bits("icp", registers.PUMP_CODE[n], 4)
              | blocks.bits("div_sel", registers.DIV_SEL[n], 2))
    return values | {"force": 0, "park": park, "sel": 1, "rst_n": 1}


def pump_seed():
    """The seed of a study run with mismatch in the pump path (--seed N or JUNRAIL_SEED), or None."""
    if "--seed" not in sys.argv:
        value = os.environ.get("JUNRAIL_SEED", "").strip()
        if not value:
            return None
        if not value.isdigit():
            raise measure.MeasureError(f"JUNRAIL_SEED = {value} is not a whole number")
        return int(value)
    index = sys.argv.index("--seed") + 1
    if index >= len(sys.argv) or not sys.argv[index].isdigit():
        raise measure.MeasureError("--seed needs a whole number")
    return int(sys.argv[index])


def seed_blocks():
    """The blocks that a study run offsets, PUMP_BLOCKS unless JUNRAIL_SEED_BLOCKS names some of SEED_BLOCKS."""
    named = tuple(os.environ.get("JUNRAIL_SEED_BLOCKS", "").split())
    if not named:
        return PUMP_BLOCKS
    if set(named) - set(SEED_BLOCKS):
        raise measure.MeasureError(f"JUNRAIL_SEED_BLOCKS names {sorted(set(named) - set(SEED_BLOCKS))}, "
                                   f"not among {', '.join(SEED_BLOCKS)}")
    return named


def seeded(text, seed):
    """The deck with the seed's blocks offset, less devices whose names start as JUNRAIL_SEED_HOLD lists.

    Only the seed's blocks that the deck holds are offset, because the
    settling run and the pump's charge deck have no ring.
    """
    library = mismatch.subcircuits(text)
    tops, depth = [], 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        depth += (keyword == ".subckt") - (keyword == ".ends")
        if depth == 0 and keyword.startswith("x"):
            tops.append(words[-1].lower())
    held_blocks = [block for block in seed_blocks() if any(mismatch.contains(library, top, {block}) for top in tops)]
    text, _ = mismatch.scatter(text, held_blocks, seed)
    held = tuple(prefix.lower() for prefix in os.environ.get("JUNRAIL_SEED_HOLD", "").split())
    if not held:
        return text
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(held):
            line = re.sub(r"\s+delvtrand=\S+", "", line, flags=re.IGNORECASE)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ns():
    """Length of the closed run, which a study run with a seed may set longer by JUNRAIL_RUN_NS."""
    value = os.environ.get("JUNRAIL_RUN_NS", "").strip()
    if not value:
        return RUN_NS
    if pump_seed() is None:
        raise measure.MeasureError("JUNRAIL_RUN_NS is for study runs with a seed only")
    try:
        length = float(value)
    except ValueError:
        raise measure.MeasureError(f"JUNRAIL_RUN_NS = {value} is not a number") from None
    if length < RUN_NS:
        raise measure.MeasureError(f"JUNRAIL_RUN_NS = {value} is shorter than the bench's {RUN_NS:g} ns")
    print(f"# study run: closed run of {length:g} ns")
    return length


# the starting-value set of the last run that converged
STARTS = {"set": 0}
# the duty corrector's balance at this corner, node by node
BALANCE = {}


def run_pll(corner, name, lock, park, nbias, stop_ns, ref_delay_ns=None, phases=None, columns=(), clears=(),
            fixed=False, split=False):
    """One loop deck, trying the starting-value sets in turn, or only the last good one when fixed.

    split gives every block of pll.sp its own supply source (decks.split_supply).
    """
    output = f"{name}.txt"
    sets = [STARTS["set"]] if fixed else list(range(len(decks.START_SETS)))
    seed = pump_seed()
    ph0 = 0.0 if phases is None else phases[0]
    for index in sets:
        text = decks.pll(corner, f"Junrail loop bench, {name}", loop_inputs(lock, park), nbias, stop_ns, ref_delay_ns,
                         output, max_step=MAX_STEP.get(corner.name, "5p"), phases=phases, columns=columns,
                         clears=clears, start_set=index, keep=() if seed is None else seed_blocks(),
                         start_values=decks.corrector_start(BALANCE, ph0, corner.vdd), split=split)
        if seed is not None:
            text = seeded(text, seed)
        try:
            result = spice.run_deck(corner.folder, name, text, [output])
        except spice.SpiceError:
            if index == sets[-1]:
                raise
            print(f"# {name}: no operating point with starting values {decks.START_SETS[index]}, next set")
            continue
        STARTS["set"] = index
        print(f"{name}_vco_clk_op_v = {operating_level(result.log, 'v(xpll.vco_clk)'):.4f}")
        return result, measure.read_wrdata(corner.folder / output, t_stop=stop_ns * 1e-9)


def corrector_balance(corner):
    """The duty corrector's balance at this corner, which every loop deck starts from."""
    result = spice.run_deck(corner.folder, "balance", decks.corrector_balance(corner, "Junrail loop bench, balance"))
    for node in decks.BALANCE_NODES:
        BALANCE[node] = operating_level(result.log, f"v({node})", indexed=False)
    print("# duty corrector balance: " + " ".join(f"{node} {value:.4f} V" for node, value in BALANCE.items()))
    return result.cpu_seconds


def operating_level(log, vector, indexed=True):
    """The value at t = 0 that a loop deck prints for vector, from its log."""
    name = f"{vector}[0]" if indexed else vector
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    match = pattern.search(Path(log).read_text(errors="replace"))
    if not match:
        raise measure.MeasureError(f"{log}: no printed {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise measure.MeasureError(f"{log}: {name} = {match.group(1)} is not a number") from None


def rising(wave, column, level):
    return measure.crossings(wave["time"], wave[column], level, "rise")


def run_loop(corner, lock, loop, currents, on_time):
    vmid = corner.vdd / 2
    print(f"# whole transistor loop: band {lock.band}, pump code {registers.PUMP_CODE[lock.n]}, N = {lock.n}")
    if pump_seed() is not None:
        print(f"# study run: {', '.join(seed_blocks())} offset by seed {pump_seed()}")
        if os.environ.get("JUNRAIL_SEED_HOLD", "").strip():
            print(f"# study run: no offsets on devices named {os.environ['JUNRAIL_SEED_HOLD']}*")

    # The pump's charge per cycle at zero phase error, at the lock point.
    # What its DC currents over the on-time do not give is the charge of
    # its switch edges, which the model adds once a cycle.
    code = registers.PUMP_CODE[lock.n]
    level = round(lock.nbias, 5)
    up, dn = abs(currents[(code, "up", level)]), abs(currents[(code, "dn", level)])
    net = pump_charge(corner, code, lock.nbias)
    switching = net - (up - dn) * on_time
    print(f"pump_charge_fc = {net * 1e15:.4f}")
    print(f"pump_switching_charge_fc = {switching * 1e15:.4f}")
    # where the pump's net charge and the static load on nbias cancel
    print(f"model_settled_error_ps = {(lock.leakage['nbias'] / F_REF - net) / ((up + dn) / 2) * 1e12:.3f}")

    # Probe, then a running snapshot of the ring. Both pay the operating
    # point, so the difference of their CPU gives the rate a simulated
    # nanosecond, and the projection adds one operating point a run.
    #
    # Started from a static pattern, the ring dumps about 5 mV on nbias in
    # its first cycles, which takes some 10 ns to drain into C1 and biases
    # the pre-runs' frequency. Every later run starts its phases from a
    # rising edge of ph0 in the snapshot instead. The operating point with
    # the phases held there is not always found, so a few points just after
    # the edge are tried in turn.
    corrector_balance(corner)
    probe, _ = run_pll(corner, "probe", lock, 1, lock.nbias, PROBE_NS)
    phase_columns = [f"v(xpll.{net})" for net in decks.PHASES]
    held, snapshot = run_pll(corner, "snapshot", lock, 1, lock.nbias, SNAPSHOT_NS, columns=phase_columns)
    rate = max(held.cpu_seconds - probe.cpu_seconds, 0.0) / (SNAPSHOT_NS - PROBE_NS)
    start_cost = max(probe.cpu_seconds - rate * PROBE_NS, 0.0)
    projected = ((PRERUNS + 1) * start_cost + rate * (RUN_NS + PRERUNS * PRERUN_NS)) / 60
    print(f"probe_s_per_ns = {rate:.2f}")
    print(f"probe_start_s = {start_cost:.1f}")
    print(f"projected_min = {projected:.1f}")
    edge = rising(snapshot, "v(xpll.ph0)", vmid)[-1]
    starts = [[float(np.interp(edge + delay, snapshot["time"], snapshot[column])) for column in phase_columns]
              for delay in SNAPSHOT_DELAYS]

    form = FORMS.get(corner.name, "whole")
    if (projected > WHOLE_LIMIT_MIN) != (form == "two-run"):
        print(f"# the projection of {projected:.0f} min against {WHOLE_LIMIT_MIN:.0f} would choose the other form")
    if form == "whole":
        print("# form: whole transistor loop")
        whole_loop(corner, lock, loop, currents, on_time, switching, starts)
    else:
        print(f"# form: two-run form, the whole loop projects {projected:.0f} min against {WHOLE_LIMIT_MIN:.0f}")
        two_run(corner, lock, loop, currents, on_time, switching, starts)


def choose_start(corner, lock, nbias, starts):
    """The first starting-value set and snapshot point whose operating point is found parked and closed.

    The pre-runs run parked and the closed run does not, and both must
    start from the same set, so that the closed run's first feedback edge
    is the pre-run's.
    """
    for index in range(len(decks.START_SETS)):
        for start, phases in enumerate(starts):
            STARTS["set"] = index
            try:
                for park in (1, 0):
                    run_pll(corner, f"start{index}{start}{park}", lock, park, nbias, START_NS, None, phases, fixed=True)
            except spice.SpiceError:
                continue
            print(f"start_set = {index}")
            starts.insert(0, starts.pop(start))
            return
    raise spice.SpiceError("no starting-value set gives an operating point both parked and closed")


def open_loop(corner, lock, starts, tolerance, step):
    """Pre-runs at the start nbias until the ring is within tolerance of N f_ref.

    The last pre-run goes on until a feedback edge starts a regular train.
    Returns nbias, the ring's starting phases, that edge, the reference
    buffer's delay and the clearing pulses at the source, each
    (start_ns, width_ns), for a step of step seconds.
    """
    vmid = corner.vdd / 2
    target = lock.n * F_REF
    nbias, kv = lock.nbias, lock.kv
    choose_start(corner, lock, nbias, starts)
    stop_ns, on_frequency = PRERUN_NS, False
    for attempt in range(PRERUNS + EXTENSIONS):
        # A failed operating point is tried again from the next snapshot
        # point, and then with nbias moved by half a millivolt.
        tries = [(start, shift) for shift in (0.0, NUDGE, -NUDGE) for start in range(len(starts))]
        for start, shift in tries:
            phases = starts[start]
            try:
                _, wave = run_pll(corner, f"prerun{attempt}", lock, 1, nbias + shift, stop_ns, PRERUN_REF_NS, phases,
                                  fixed=True)
                break
            except spice.SpiceError:
                print(f"# the operating point failed at nbias {nbias + shift:.5f} V with the ring held at "
                      + " ".join(f"{v:.4f}" for v in phases))
        else:
            raise spice.SpiceError(f"no operating point for pre-run {attempt} in {len(tries)} tries")
        starts.insert(0, starts.pop(start))
        nbias += shift
        if attempt == 0:
            print("ring_start_v = " + " ".join(f"{value:.4f}" for value in phases))
        clock = rising(wave, "v(xpll.vco_clk)", vmid)
        frequency = measure.frequency(clock[(clock > 2e-9)])
        print(f"prerun{attempt}_nbias_v = {nbias:.5f}")
        print(f"prerun{attempt}_stop_ns = {stop_ns:.1f}")
        print(f"prerun{attempt}_fvco_ghz = {frequency / 1e9:.5f}")
        if on_frequency or abs(frequency / target - 1) < tolerance:
            # on frequency: the run must also hold a regular feedback train
            on_frequency = True
            feedback = rising(wave, "v(xpll.fb)", vmid)
            print(f"# prerun{attempt} feedback edges (ns): " + " ".join(f"{edge * 1e9:.4f}" for edge in feedback))
            chosen = measure.regular_edge(feedback, lock.n / frequency, REGULAR_TOLERANCE, LEAST_GAP)
            if chosen is not None:
                break
            stop_ns += EXTEND_NS
            print(f"# no regular feedback train yet, the pre-run goes on to {stop_ns:.1f} ns")
            continue
        if attempt:
            kv = (frequency - last_frequency) / (nbias - last_nbias)
        last_nbias, last_frequency = nbias, frequency
        nbias += (target - frequency) / kv
    else:
        raise measure.MeasureError(f"no regular feedback train on frequency after {PRERUNS + EXTENSIONS} pre-runs")
    first = feedback[chosen]
    print(f"chosen_fb_edge_ns = {first * 1e9:.4f}")
    print(f"chosen_fb_periods_ps = " + " ".join(f"{gap * 1e12:.2f}" for gap in np.diff(feedback[chosen:chosen + 3])))
    print(f"nominal_fb_period_ps = {lock.n / frequency * 1e12:.2f}")

    # reference buffer delay, from the source's mid-swing to the PFD input
    reference = rising(wave, "v(xpll.ref)", vmid)
    source = PRERUN_REF_NS * 1e-9 + 10e-12
    delay = reference[reference > source][0] - source
    print(f"ref_buffer_delay_ps = {delay * 1e12:.2f}")

    # Every feedback edge from the divider's starting state, ahead of the
    # chosen one, would hold DN until the next reference edge, so each
    # gets a reference pulse just after it that clears the detector.
    pulses = measure.clearing_pulses(feedback[:chosen], first - step, CLEAR_AFTER)
    clears = [((time - delay) * 1e9, width * 1e9) for time, width in pulses]
    print(f"clearing_pulses = {len(clears)}")
    for time, width in pulses:
        print(f"# clearing pulse at the detector {time * 1e9:.4f} ns, {width * 1e12:.0f} ps wide")
    return nbias, phases, first, delay, clears, chosen


def check_early_edges(corner, wave, first, expected):
    """The closed run's feedback edges ahead of the chosen one must be the pre-run's."""
    feedback = rising(wave, "v(xpll.fb)", corner.vdd / 2)
    early = feedback[feedback < first - LEAST_GAP / 2]
    print("# closed run feedback edges before the step (ns): " + " ".join(f"{edge * 1e9:.4f}" for edge in early))
    if len(early) != expected:
        raise measure.MeasureError(f"the closed run gave {len(early)} feedback edges before the step, "
                                   f"the pre-run {expected}")


def whole_loop(corner, lock, loop, currents, on_time, switching, starts):
    vmid = corner.vdd / 2
    nbias, phases, first, delay, clears, early = open_loop(corner, lock, starts, FREQUENCY_TOLERANCE, PHASE_STEP)

    # closed loop, reference leading the feedback by the step. As in the
    # pre-runs, a failed operating point is tried again with nbias half a
    # millivolt away, which moves the early feedback edges by about 2 ps.
    for shift in (0.0, NUDGE, -NUDGE):
        try:
            run, wave = run_pll(corner, "loop", lock, 0, nbias + shift, run_ns(), (first - PHASE_STEP - delay) * 1e9,
                                phases, clears=clears, fixed=True, split=True)
            break
        except spice.SpiceError:
            if shift == -NUDGE:
                raise
            print(f"# the closed run's operating point failed at nbias {nbias + shift:.5f} V")
    if shift:
        print(f"closed_nbias_v = {nbias + shift:.5f}")
    print(f"run_cpu_min = {run.cpu_seconds / 60:.1f}")
    check_early_edges(corner, wave, first, early)
    reference = rising(wave, "v(xpll.ref)", vmid)
    reference = reference[reference > first - PHASE_STEP - delay]
    feedback = rising(wave, "v(xpll.fb)", vmid)
    times, errors = measure.phase_errors(reference, feedback)
    step = errors[0]
    print(f"step_ps = {step * 1e12:.2f}")

    compare_step(corner, lock, loop, currents, on_time, switching, times, errors, "transistors")

    # settled phase error and lock, the fit no slower than the loop allows
    slowest = max(-1 / pole.real for pole in model.closed_loop_poles(loop))
    print(f"loop_slowest_tau_ns = {slowest * 1e9:.1f}")
    result = measure.settled_lock(reference, feedback, tail_from=times[0] + TAIL_FROM_NS * 1e-9,
                                  tau_max=SLOWEST_MARGIN * slowest)
    print(f"# lock decision: {result.reason}")
    print(f"spe_tau_ns = {result.tau_ns:.2f}")
    print(f"spe_remaining_ps = {result.remaining_ps:.3f}")
    print(f"spe_fit_residual_ps = {result.residual_ps:.3f}")
    print(f"locked = {1 if result.locked else 0}")
    if not result.locked:
        return
    print(f"spe_abs_ps = {abs(result.final_ps):.3f}")
    loop_tail(corner, wave, reference, times[0] + TAIL_FROM_NS * 1e-9)


def compare_step(corner, lock, loop, currents, on_time, switching, times, errors, source):
    """The model's response to the run's own first error, cycle by cycle, against the run's."""
    code = registers.PUMP_CODE[lock.n]
    level = round(lock.nbias, 5)
    mismatch = abs(currents[(code, "up", level)]) - abs(currents[(code, "dn", level)])
    step = errors[0]
    predicted = model.step_events(loop, step, len(errors), t_on=on_time, mismatch=mismatch,
                                  leakage=lock.leakage["nbias"], charge=switching).error
    difference = np.abs(predicted - errors)
    print(f"# cycle   t_ns   {source}_ps   model_ps")
    for index, (time, error, guess) in enumerate(zip(times, errors, predicted)):
        print(f"# {index:5d}  {time * 1e9:7.2f}  {error * 1e12:9.3f}  {guess * 1e12:9.3f}")
    print(f"step_error_pct = {100 * np.max(difference) / abs(step):.3f}")
    np.savetxt(corner.folder / "step.txt", np.column_stack([times, errors, predicted]),
               header=f"time_s {source}_s model_s", comments="")


def loop_tail(corner, wave, reference, tail_from):
    """Power over the last reference cycles, whole and by block, and the reference spur of the locked tail."""
    vmid = corner.vdd / 2
    cycles = min(POWER_CYCLES, len(reference) - 1)
    span = (reference[-1 - cycles], reference[-1])
    power = measure.average_power(wave["time"], wave["i(vdd)"], corner.vdd, *span)
    print(f"power_mw = {power * 1e3:.4f}")

    # power by block
    shares = {}
    for block in decks.supply_blocks():
        column = decks.supply_column(block)
        if column not in wave:
            raise measure.MeasureError(f"the locked run saved no {column}, so the power of {block} is unknown")
        shares[block] = measure.average_power(wave["time"], wave[column], corner.vdd, *span, drawn=False)
        print(f"power_{block}_mw = {shares[block] * 1e3:.4f}")
    total = sum(shares.values())
    print(f"# power by block sums to {total * 1e3:.4f} mW")
    if abs(total / power - 1) > POWER_SPLIT_TOLERANCE:
        raise measure.MeasureError(f"power by block sums to {total * 1e3:.4f} mW against power_mw "
                                   f"{power * 1e3:.4f} mW, more than {100 * POWER_SPLIT_TOLERANCE:g} % apart")
    clock = rising(wave, "v(xpll.vco_clk)", vmid)
    spur = measure.reference_spur_dbc(clock, F_REF, tail_from)
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_below_carrier_db = {-spur:.2f}")


# ---------------------------------------------------------------- two-run form
SETTLING_START = 0.75            # reference cycles of divided phase at t = 0, first fb edge at 1 ns
# The replica pole leaves a slow tail of a few picoseconds that is not one
# exponential (at ff it crosses zero near 400 ns), so the settling run is
# long and judged by its last two windows, not by a fit.
SETTLING_NS = 600.0
SETTLING_REF_DELAY_PS = 25.0     # reference buffer delay assumed for the step
HELD_CYCLES = 10
HELD_TOLERANCE = 5e-5            # of N f_ref, so the open-loop error drifts under 2 ps in the held run
HELD_WINDOW = 4                  # reference cycles, two windows judged


def two_run(corner, lock, loop, currents, on_time, switching, starts):
    """Settling run with the oscillator and divider as equations, then ten reference cycles on transistors."""
    vmid = corner.vdd / 2
    target = lock.n * F_REF

    # settling run: same step, same preset codes
    oscillator = decks.Oscillator(nbias=lock.nbias, frequency=target, kv=lock.kv, kv_fast=lock.kv_fast,
                                  tau=lock.tau, n=lock.n)
    first = (1 - SETTLING_START) / F_REF
    ref_delay = first - PHASE_STEP - SETTLING_REF_DELAY_PS * 1e-12
    text = decks.pll_settling(corner, "Junrail loop bench, settling run", loop_inputs(lock, 0), oscillator,
                              SETTLING_NS, ref_delay * 1e9, "settling.txt", max_step=MAX_STEP.get(corner.name, "5p"),
                              cycles=SETTLING_START)

    # The pump and bias units are joined as in every nominal loop deck,
    # without which the run took 17 minutes at ff where it had taken 6.
    seed = pump_seed()
    text, _ = mismatch.merged_units(text, keep=() if seed is None else PUMP_BLOCKS)
    if seed is not None:
        text = seeded(text, seed)
    run = spice.run_deck(corner.folder, "settling", text, ["settling.txt"])
    print(f"settling_cpu_min = {run.cpu_seconds / 60:.1f}")
    wave = measure.read_wrdata(corner.folder / "settling.txt", t_stop=SETTLING_NS * 1e-9)
    reference = rising(wave, "v(xpll.ref)", vmid)
    feedback = rising(wave, "v(xpll.fb)", vmid)
    times, errors = measure.phase_errors(reference, feedback)
    print(f"settling_step_ps = {errors[0] * 1e12:.2f}")

    # The model's agreement at this corner is read from the settling run,
    # whose reference path, detector, pump, bias and filter are transistors
    # and whose oscillator and divider are the fitted equations.
    print("# step_error_pct from the settling run of the two-run form")
    compare_step(corner, lock, loop, currents, on_time, switching, times, errors, "settling")
    settled = measure.lock_decision(reference, feedback)
    final = float(np.mean(errors[-8:]))
    print(f"# settling run: {settled.reason}")
    print(f"settling_spe_ps = {final * 1e12:.3f}")
    print(f"settling_drift_ps = {settled.drift_ps:.3f}")
    if not settled.locked:
        print("locked = 0")
        return

    # transistors, started at the settled phase error with the ring on frequency
    nbias, phases, first, delay, clears, early = open_loop(corner, lock, starts, HELD_TOLERANCE, final)
    stop_ns = (first + (HELD_CYCLES + 0.5) / F_REF) * 1e9
    ref_delay = first - final - delay
    run, wave = run_pll(corner, "held", lock, 0, nbias, stop_ns, ref_delay * 1e9, phases, clears=clears, fixed=True,
                        split=True)
    check_early_edges(corner, wave, first, early)
    print(f"held_cpu_min = {run.cpu_seconds / 60:.1f}")
    reference = rising(wave, "v(xpll.ref)", vmid)
    reference = reference[reference > ref_delay]
    feedback = rising(wave, "v(xpll.fb)", vmid)
    times, errors = measure.phase_errors(reference, feedback)
    print("# cycle   t_ns   transistors_ps")
    for index, (time, error) in enumerate(zip(times, errors)):
        print(f"# {index:5d}  {time * 1e9:7.2f}  {error * 1e12:9.3f}")
    held = measure.lock_decision(reference, feedback, window_cycles=HELD_WINDOW)
    print(f"# held run: {held.reason}")
    print(f"held_spread_ps = {held.spread_ps:.3f}")
    print(f"held_drift_ps = {held.drift_ps:.3f}")
    print(f"locked = {1 if held.locked else 0}")
    if not held.locked:
        return
    print(f"spe_abs_ps = {held.spe_abs_ps:.3f}")
    loop_tail(corner, wave, reference, reference[1])


if __name__ == "__main__":
    spice.bench(main, "model")
