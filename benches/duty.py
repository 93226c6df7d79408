#!/usr/bin/env python3
# ------------------------------------------------------------------
# duty.py  clk duty cycle with the duty corrector under mismatch
# ------------------------------------------------------------------
import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import divider, duty, measure, mismatch, spice  # noqa: E402

F_REF = 250e6
N_VALUES = (12, 16, 18)
CLAMP_N = (12, 18)
STOPPED_N = 16
BANDS = range(8)
NBIAS_RANGE = (0.20, 0.50)
KV_PRIOR = 1.45                  # Kv/f, 1/V, first guess of the nbias for a target
FREQUENCY_TOLERANCE = 1e-3       # of the target, nominal
SECANT_STEPS = 4
NUDGE, NUDGES = 0.0005, 2        # V, retries of a ring run whose operating point fails
STEP_PS = 2
SETTLE_NS = 0.2                  # the ring's first period after its .ic start is off by 0.1 %, the next ones agree
# A ring run ends two periods of the nominal frequency after SETTLE_NS,
# and runs again with its own frequency's windows when a seed is so slow
# that ph0 has fewer than two rising edges.
RING_PERIODS = 2.0
# Bands 0 to 2 run near 1.8 to 2.2 GHz at ss, where 0.6 ns after the
# settling time holds too few edges for a frequency.
SEARCH_STOP_NS = {0: 1.4, 1: 1.4, 2: 1.2}
SEARCH_STOP_DEFAULT_NS = 0.8
BIASED = ["pbias_gen"]
HELD = ["ring_vco", "out_buffer", "duty_corrector"]
REPLAYED = ["out_buffer", "duty_corrector"]
CORRECTOR = ["duty_corrector"]
DCC_START = 0.35                 # V, dcc of the buffer in the nominal ring runs
# A ring run starts with ph0 held low, and a replayed run in the middle of
# ph0's low half, so the gate starts about this far below its mean, with
# the buffer at its logic levels. The nominal held runs measure the
# replayed runs' own value.
GATE_LEAD = -0.30
GATE_LEVELS = (0.20, 0.50)       # V, dcc for the gate's DC line

# replayed runs
HARMONICS = 64                   # of ph0's period, up to 190 GHz at 3 GHz
MEAN_SLOPE_PRIOR = 0.56          # clk's mean against the gate's, before the nominal held run gives it
DCC_SPAN = 0.008                 # V, each held copy from the predicted equilibrium
HELD_SKIP = 1                    # periods of a held replay before its measured ones
NOMINAL_SKIP = 12                # periods before the measured ones in the nominal held replays
GATE_PROBE = 0.003               # V, the nominal probe copy's gate preset over the first copy's
HELD_PERIODS = 2
REFINES = 2                      # held replays again about the solved dcc when it falls outside the copies
HOLD_NS = 0.1                    # the settling runs hold dcc at each clamp through their first edges
RELEASED_PERIODS = 16
FIT_FROM_NS = 1.5                # the hold has let go (0.75 ns) and the buffer's start has passed
HORIZON_NS = 300
DRIFT_LIMIT_PCT = 0.1
PROBE = 0.001                    # V, the nominal probe copy above the solved dcc
STATE_TOLERANCE = 5e-6           # V, of dcc in the state decks
RESOLUTION_SIGMAS = 3            # the projection's resolution is this many standard errors of its slope

# special cases
CLAMP_PERIODS = 4
STOP_PRE_NS = 100                # ten of idle's 10 ns time constants, and the gate's coupling relaxes in 3.6 ns
STOPPED_NS = 200
STOPPED_STEP_PS = 100
SETTLING_NS = 300
SETTLING_BAND = 0.001
SETTLING_ENV = "DUTY_SETTLING"
# clk's period drives the divider as a sum of harmonics too, up to about
# 570 GHz at 4.5 GHz, which keeps its 10 ps edges.
COUNT_HARMONICS = 128
DIVIDER_SETTLE_CYCLES = 8
DIVIDER_PERIODS = 2
DIVIDER_SPARE_CYCLES = 2
CODES = {ratio: code for code, ratio in divider.RATIOS.items()}
STATE_PRESETS = ("diff_avg", "diff_ref", "integ", "zero")
# Nodes whose ripple at the run's phase the held copies measure. With dcc
# held the integrator's output is left free, so integ and zero start from
# the operating point alone.
RIPPLED = ("gate", "avg", "diff_avg", "diff_ref")


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = 0.0
        self.level = corner.vdd / 2
        self.drawn = {}

    def run(self, name, text, outputs):
        result = spice.run_deck(self.corner.folder, name, text, outputs)
        self.cpu += result.cpu_seconds
        return result.log

    def seeded(self, text, blocks, seed, merge=True, trims=None):
        """The deck with the blocks offset by the seed, or inlined with no offset for None.

        With merge the corrector's parallel units become one device a group
        (duty.merge_units), with trims on the merged devices.
        """
        if seed is None:
            text, _ = mismatch.scatter(text, blocks, 0, sigma=0.0)
        else:
            text, drawn = mismatch.scatter(text, blocks, seed)
            self.drawn |= {(seed, path): value for path, value in drawn.items()}
        if merge:
            text, _ = duty.merge_units(text, trims=trims)
        return text

    # ------------------------------------------------------------ operating points
    def bias(self, name, band, nbias, start=None, seed=None):
        """Operating point of bias and pbias_gen, pbias_gen offset by seed when given."""
        listing = f"{name}_op.txt"
        text = duty.bias_deck(self.corner, band, nbias, listing, start)
        # bias's units are joined, as in every nominal deck. Built from about
        # 900 units apart, its operating point failed from the band below's
        # solution at tt and ff (band 1, gmin and source stepping).
        text, _ = mismatch.merged_units(text, self.corner.folder, keep=BIASED if seed is not None else ())
        if seed is not None:
            text, drawn = mismatch.scatter(text, BIASED, seed)
            self.drawn |= {(seed, path): value for path, value in drawn.items()}
        self.run(name, text, [listing])
        return duty.read_operating_point(self.corner.folder / listing)

    def gate_line(self):
        """Slope and level of the gate's DC level against dcc, ph0 at rest."""
        listing = "gate_levels.txt"
        (self.corner.folder / listing).unlink(missing_ok=True)
        self.run("gate_levels", duty.divider_gain_deck(self.corner, GATE_LEVELS, listing), [listing])
        levels = duty.read_printed(self.corner.folder / listing, "v(xbuffer.gate)", len(GATE_LEVELS))
        return duty.line_through(list(zip(GATE_LEVELS, levels)))

    def balance(self, name, seed, shifts, start=None, merge=False, trims=None, everything=False):
        """The corrector alone with clk following dcc, one operating point a shift.

        Full units unless merge, so that the corrector's own offset comes
        from every one of its devices. With everything, also every node of
        the first point, for starting values.
        """
        listing = f"{name}.txt"
        every = f"{name}_all.txt" if everything else None
        for item in (listing, every):
            if item:
                (self.corner.folder / item).unlink(missing_ok=True)
        text = duty.offset_deck(self.corner, name, shifts, listing, start, every)
        try:
            self.run(name, self.seeded(text, CORRECTOR, seed, merge, trims), [listing] + ([every] if every else []))
        except spice.SpiceError as error:
            # At the tight tolerance the operating point can fail from a
            # start that the default tolerance solves; that solution is
            # then the start of the tight one.
            print(f"# {name}: {error}, solved at the default tolerance first")
            loose = f"{name}_loose"
            text = duty.offset_deck(self.corner, loose, shifts[:1], f"{loose}.txt", start, f"{loose}_all.txt", "")
            self.run(loose, self.seeded(text, CORRECTOR, seed, merge, trims), [f"{loose}_all.txt"])
            nodes = duty.read_operating_point(self.corner.folder / f"{loose}_all.txt", needed=("dcc",))
            start = {key: value for key, value in nodes.items()
                     if key.startswith(("xcorrector.", "xbuffer.")) or key in ("clk", "dcc")}
            text = duty.offset_deck(self.corner, name, shifts, listing, start, every)
            self.run(name, self.seeded(text, CORRECTOR, seed, merge, trims), [listing] + ([every] if every else []))
        states = duty.read_states(self.corner.folder / listing, len(shifts))
        if every:
            nodes = duty.read_operating_point(self.corner.folder / every, needed=("dcc",))
            return states, {key: value for key, value in nodes.items() if key.startswith(("xcorrector.", "xbuffer."))
                            or key in ("clk", "dcc")}
        return states

    # ------------------------------------------------------------ ring runs
    def ring(self, name, run, seed=None, start=None):
        """ring_vco with its buffer at run.dcc and the corrector as clk's load, held bias, from the ring's pattern.

        Returns the frequency, the ring's duty, ph0's last whole period as
        harmonics, the buffer's held point and the run's log. A run whose
        operating point fails is tried again with nbias half a millivolt
        higher, as in the model bench's settled points.
        """
        output = f"{name}_0.txt"
        columns = [f"v({duty.node(item)})" for item in ("gate", "avg")]
        for attempt in range(NUDGES + 1):
            text = duty.held_deck(self.corner, name, [run], STEP_PS, name, start, columns)
            text = self.seeded(text, HELD if seed is not None else HELD[1:], seed)
            try:
                log = self.run(name, text, [output])
                duty.check_start(log, self.corner.vdd, duty.qualified(run.presets))
                break
            except spice.SpiceError:
                if attempt == NUDGES:
                    raise
                print(f"# {name}: operating point failed, nbias moved by {NUDGE * 1e3:.1f} mV")
                run = dataclasses.replace(run, nbias=run.nbias + NUDGE)
        wave = measure.read_wrdata(self.corner.folder / output, t_stop=run.stop_ns * 1e-9)
        settle = SETTLE_NS * 1e-9
        frequency = duty.pooled_frequency(wave, duty.HELD_NODES, self.level, settle)
        try:
            ring, _ = duty.settled_duty(wave["time"], wave["v(ph0)"], self.level, settle)
            points, values = duty.replay_period(wave["time"], wave["v(ph0)"], self.level, settle)
            point = duty.held_point(wave, self.level, settle, columns + ["v(clk)"])
        except measure.MeasureError:
            longer = ring_stop(frequency, 1.3 * RING_PERIODS)
            if longer <= run.stop_ns:
                raise
            # A seed 20 % slower than nominal can end its window short of a
            # whole ph0 period, so the run goes again with windows from its
            # own frequency.
            print(f"# {name}: fewer than two rising edges of ph0, run again to {longer:.3f} ns")
            return self.ring(name, dataclasses.replace(run, stop_ns=longer), seed, start)
        origin = duty.low_origin(points, values, self.level)
        series = duty.harmonics(points, values, HARMONICS, origin=origin)
        return {"frequency": frequency, "ring": 100 * ring, "series": series, "run": run, "log": log,
                "replay_ps": 1e12 * duty.replay_error(series, points, values, self.level, origin),
                "duty": point["duty"], "gate": point["means"][columns[0]], "mean": point["means"]["v(clk)"]}

    # ------------------------------------------------------------ replayed runs
    def replay(self, name, seed, series, copies, stop_ns, trims=None):
        output = f"{name}.txt"
        # The buffer starts at the logic levels of ph0's low half, as
        # starting values and, when the operating point runs off from
        # them to some 1e16 V, set by .ic.
        for force in (False, True):
            text = duty.replay_deck(self.corner, name, series, copies, stop_ns, STEP_PS, output, force=force)
            try:
                log = self.run(name, self.seeded(text, REPLAYED, seed, trims=trims), [output])
                duty.check_start(log, self.corner.vdd, duty.qualified([item.presets for item in copies]))
                break
            except spice.SpiceError as error:
                if force:
                    raise
                print(f"# {name}: {error}, the buffer's levels set by .ic")
        return measure.read_wrdata(self.corner.folder / output, t_stop=stop_ns * 1e-9)


def ring_stop(frequency, periods=RING_PERIODS, settle=SETTLE_NS):
    return settle + periods * 1e9 / frequency


def divider_level(gate_line, dcc):
    slope, level = gate_line
    return slope * dcc + level


def ring_presets(gate_line, dcc):
    return ({"gate": divider_level(gate_line, dcc) + GATE_LEAD, "avg": DCC_START},)


# ---------------------------------------------------------------- nominal
def search_bands(bench, gate_line):
    """Frequency at vmid of every band, nominal, and the band that search keeps for each N."""
    vmid = bench.corner.vdd / 2
    starts, fvmid = {}, {}
    for band in BANDS:
        # Each band's operating point starts from the one below it.
        previous = {name: value for name, value in starts.get(band - 1, {}).items() if name != "ring"} or None
        starts[band] = bench.bias(f"search{band}", band, vmid, previous)
        run = duty.HeldRun(band, vmid, starts[band]["nfix"], starts[band]["pbias"],
                           SEARCH_STOP_NS.get(band, SEARCH_STOP_DEFAULT_NS), (DCC_START,),
                           ring_presets(gate_line, DCC_START))
        # and its ring from the one below's solution, without which the
        # top band's operating point at ff ends near -9 kV on a pull-up node
        result = bench.ring(f"search{band}_ring", run, start=starts.get(band - 1, {}).get("ring"))
        fvmid[band] = result["frequency"]
        starts[band]["ring"] = duty.initial_solution(result["log"])
    chosen = {n: min(BANDS, key=lambda band: abs(fvmid[band] - n * F_REF)) for n in N_VALUES}
    return fvmid, chosen, starts


def tune(bench, n, band, fvmid, start, gate_line):
    """nbias that puts the nominal oscillator on N x F_REF in band, by secant steps."""
    vmid = bench.corner.vdd / 2
    target = n * F_REF
    points = [(vmid, fvmid)]
    nbias = vmid + (target / fvmid - 1) / KV_PRIOR
    for step in range(SECANT_STEPS):
        if not NBIAS_RANGE[0] <= nbias <= NBIAS_RANGE[1]:
            raise measure.MeasureError(f"N = {n}, band {band}: nbias {nbias:.4f} V is outside the pump's range")
        bias = bench.bias(f"tune{n}_{step}", band, nbias, {name: value for name, value in start.items() if name != "ring"})
        run = duty.HeldRun(band, nbias, bias["nfix"], bias["pbias"], ring_stop(target), (DCC_START,),
                           ring_presets(gate_line, DCC_START))
        # The ring's operating point at ff can run off to kilovolts without
        # starting values, so every step starts from the band's search run.
        result = bench.ring(f"tune{n}_{step}_ring", run, start=start["ring"])
        nbias = result["run"].nbias
        if abs(result["frequency"] / target - 1) <= FREQUENCY_TOLERANCE:
            result["start"] = duty.initial_solution(result["log"])
            return result["run"], bias, result
        points.append((nbias, result["frequency"]))
        (low, f_low), (high, f_high) = points[-2], points[-1]
        nbias = high + (target - f_high) * (high - low) / (f_high - f_low)
    raise measure.MeasureError(f"N = {n}, band {band}: nominal frequency not within "
                               f"{100 * FREQUENCY_TOLERANCE:.2f} % after {SECANT_STEPS} steps")


# ---------------------------------------------------------------- the corrector's offset
def corrector_offset(bench, label, seed, nominal_start):
    """The corrector's balance from its full units, and the trim that gives the merged units the same balance.

    Returns the full units' balance, the merged units' balance before the
    trim (the merge's own error), and the trim on the merged avg-side
    sense device.
    """
    full = bench.balance(f"{label}_offset", seed, [0.0], nominal_start)[0]
    merged = bench.balance(f"{label}_merged", seed, [0.0], nominal_start, merge=True)[0]
    # The merged balance moves with the trim about one for one. One
    # more point gives the step, and the trim is then checked in the state
    # deck, whose first point has no shift.
    error = offset_of(full) - offset_of(merged)
    probe = error if abs(error) > 1e-5 else 1e-4
    moved = bench.balance(f"{label}_trim", seed, [0.0], nominal_start, merge=True,
                          trims={duty.SENSE_DEVICE: probe})[0]
    step = (offset_of(moved) - offset_of(merged)) / probe
    if not 0.2 < abs(step) < 5:
        raise measure.MeasureError(f"{label}: the merged balance moved {step:.3f} V/V with the trim")
    return {"full": full, "merged": merged, "trim": error / step}


def offset_of(state):
    return state["avg"] - state["ref"]


# ---------------------------------------------------------------- equilibrium
def held_copies(bench, name, seed, series, levels, gate_line, ripple, target, leak=0.0, skip=HELD_SKIP, probe=False):
    """Copies with dcc held on the replayed ph0: clk's duty and mean against the gate's mean, and the ripple phases.

    With probe a last copy repeats the first with its gate preset
    GATE_PROBE higher, and the gate's running mean at the first level
    comes from the two: a window mean is modelled as
    G + w (preset - G - ripple), with w the preset's weight left in the
    window, so the pair gives w and then G.
    """
    period = series.period

    def preset(level, extra=0.0):
        return {"gate": divider_level(gate_line, level) + leak + ripple["gate"] + extra,
                "avg": target + ripple.get("avg", 0.0), "idle": 0.0}

    copies = [duty.Copy(float(level), True, preset(level)) for level in levels]
    if probe:
        copies.append(duty.Copy(float(levels[0]), True, preset(levels[0], GATE_PROBE)))
    stop = (skip + HELD_PERIODS + 1.2) * period * 1e9
    wave = bench.replay(name, seed, series, copies, stop)
    begin = skip * period
    points = []
    for index, item in enumerate(copies):
        clk, gate = (wave[f"v({duty.node(name, index)})"] for name in ("clk", "gate"))
        _, duties = duty.period_duties(wave["time"], clk, bench.level, begin)
        if len(duties) < HELD_PERIODS:
            raise measure.MeasureError(f"{name}: copy {index} has {len(duties)} whole periods, {HELD_PERIODS} needed")
        means = {key: float(np.mean(duty.period_means(wave["time"], value, begin, period, HELD_PERIODS)[1]))
                 for key, value in (("clk", clk), ("gate", gate))}
        # The ripple of each slow node at the run's phase, for the
        # released run's presets over their means.
        phases = {node: duty.ripple_phase(wave["time"], wave[f"v({duty.node(node, index)})"], begin, period)
                  for node in RIPPLED}
        points.append({"dcc": item.dcc, "duty": float(np.mean(duties[:HELD_PERIODS])), "mean": means["clk"],
                       "gate": means["gate"], "ripple": phases, "preset": item.presets["gate"]})
    if not probe:
        return points, None
    first, probed = points[0], points[-1]
    weight = (probed["gate"] - first["gate"]) / GATE_PROBE
    if not 0 <= weight < 0.9:
        raise measure.MeasureError(f"{name}: the gate preset's weight {weight:.3f} in the window is not a decay")
    running = (first["gate"] - weight * (first["preset"] - first["ripple"]["gate"])) / (1 - weight)
    return points[:-1], running - divider_level(gate_line, levels[0])


def equilibrium(bench, label, seed, ring_run, target, gate_line, clamps, reference):
    """The dcc at which clk's mean meets the corrector's balance, from held copies on the seed's replayed ph0.

    The copies sit DCC_SPAN either side of the level predicted from the
    ring run's own buffer point. Each copy's gate mean, not its dcc, is
    the variable, since the gate's coupling is still relaxing in a short
    run. The solved gate mean is turned into dcc through the gate's DC
    line and the gate's running offset from it (leak, from the first
    stage's gate current over the swing), which the nominal held runs
    measure from a late window with a probe copy.
    """
    slope, level = gate_line
    nominal = seed is None
    ripple = reference.get("ripple", {"gate": GATE_LEAD})
    leak = reference.get("leak", 0.0)
    gate = ring_run["gate"] + (target - ring_run["mean"]) / reference.get("mean_slope", MEAN_SLOPE_PRIOR)
    centre = (gate - leak - level) / slope
    if nominal:
        # A first short pass gives the ripple phases, so that the long
        # pass starts near its running state.
        levels = (centre - DCC_SPAN, centre + DCC_SPAN)
        points, _ = held_copies(bench, f"{label}_first", seed, ring_run["series"], levels, gate_line, ripple, target)
        ripple = {item: float(np.mean([point["ripple"][item] for point in points])) for item in RIPPLED}
        gate, _ = duty.solve_level([(point["gate"], point["mean"]) for point in points], target)
        centre = (gate - level) / slope
    for attempt in range(REFINES + 1):
        centre = min(max(centre, clamps[0] + DCC_SPAN), clamps[1] - DCC_SPAN)
        levels = (centre - DCC_SPAN, centre + DCC_SPAN)
        points, measured = held_copies(bench, f"{label}_held{attempt or ''}", seed, ring_run["series"], levels,
                                       gate_line, ripple, target, leak, NOMINAL_SKIP if nominal else HELD_SKIP,
                                       probe=nominal)
        leak = measured if nominal else leak
        gate, mean_slope = duty.solve_level([(point["gate"], point["mean"]) for point in points], target)
        dcc = (gate - leak - level) / slope
        if not clamps[0] <= dcc <= clamps[1]:
            raise measure.MeasureError(f"{label}: the balance needs dcc = {dcc:.4f} V, outside the clamps "
                                       f"{clamps[0]:.4f} to {clamps[1]:.4f} V")
        if abs(dcc - centre) <= DCC_SPAN or attempt == REFINES:
            break
        print(f"# {label}: solved dcc {dcc:.4f} V outside the held copies at {levels[0]:.4f} and {levels[1]:.4f} V, "
              "held again about it")
        centre = dcc
    duty_points = [(point["gate"], point["duty"]) for point in points]

    def between(key):
        return duty.at([(point["gate"], point["ripple"][key]) for point in points], gate)

    return {"dcc": dcc, "gate": gate, "duty": duty.at(duty_points, gate), "leak": leak, "target": target,
            "duty_slope": duty.line_through(duty_points)[0] * slope, "mean_slope": mean_slope,
            "ripple": {item: between(item) for item in RIPPLED}, "points": points,
            "inside": abs(dcc - centre) <= DCC_SPAN}


def released_copy(solved, state, gate_line, dcc=None, running=None):
    """A copy closing the loop from dcc (the solved level by default), its slow nodes preset at their running levels.

    Each preset is the node's mean (the state deck's, the gate's from the
    DC line and its offset) plus its ripple at the run's phase. With dcc
    held the held copies cannot give the ripple that dcc itself carries
    and passes back to the gate through the buffer's bias resistor, so
    running holds, from a nominal released run, the ripple of dcc, integ
    and zero and the difference that the loop makes to the held ripple of
    the others.
    """
    dcc = solved["dcc"] if dcc is None else dcc
    running = running or {}
    presets = {item: state[item] + solved["ripple"].get(item, 0.0) + running.get(item, 0.0)
               for item in STATE_PRESETS + ("avg",)}
    presets |= {"gate": divider_level(gate_line, dcc) + solved["leak"] + solved["ripple"]["gate"]
                + running.get("gate", 0.0), "dcc": dcc + running.get("dcc", 0.0), "idle": 0.0}
    return duty.Copy(float(dcc), False, presets)


def released(bench, name, seed, series, solved, states, gate_line, trims, running=None):
    """The loop closed from the solved dcc on the replayed ph0, and with a probe copy when two states are given.

    Returns clk's duty and dcc's slope over the tail of each copy, and the
    ripple phases of the first copy at the start of its last two periods.
    """
    copies = [released_copy(solved, states[0], gate_line, running=running)]
    if len(states) > 1:
        copies.append(released_copy(solved, states[1], gate_line, solved["dcc"] + PROBE, running))
    period = series.period
    wave = bench.replay(name, seed, series, copies, RELEASED_PERIODS * period * 1e9, trims)
    at = (int(wave["time"][-1] / period) - 2) * period
    phases = {item: duty.ripple_phase(wave["time"], wave[f"v({duty.node(item)})"], at, period)
              for item in ("dcc",) + STATE_PRESETS + ("avg", "gate")}
    return [tail_figures(wave, bench.level, period, column) for column in range(len(copies))], phases


def shifted(solved, bias, gate_line):
    """The solved point with dcc moved by bias along the held lines."""
    slope, _ = gate_line
    gate = solved["gate"] + bias * slope
    duty_points = [(point["gate"], point["duty"]) for point in solved["points"]]
    return solved | {"gate": gate, "dcc": solved["dcc"] + bias, "duty": duty.at(duty_points, gate), "bias": bias}


def running_ripple(phases, solved):
    """What the closed loop adds to the held copies' ripple phases, from a nominal released run."""
    return {item: phases[item] - solved["ripple"].get(item, 0.0) for item in phases}


def tail_figures(wave, level, period, column=0):
    """clk's duty over the whole periods of the tail, and the slope of a line through dcc's period means there."""
    clk, dcc = (wave[f"v({duty.node(item, column)})"] for item in ("clk", "dcc"))
    begin = math.ceil(FIT_FROM_NS * 1e-9 / period) * period
    count = int((wave["time"][-1] - begin) / period)
    if count < 4:
        raise measure.MeasureError(f"{count} whole periods in the tail, at least 4 needed for a slope")
    centres, means = duty.period_means(wave["time"], dcc, begin, period, count)
    slope, _, error = duty.line_fit(centres, means)
    clk_duty, periods = duty.settled_duty(wave["time"], clk, level, begin)
    return {"duty": 100 * clk_duty, "periods": periods, "dcc_slope": slope, "slope_error": error,
            "dcc_tail": float(np.mean(means))}


def projection(figures, solved, response):
    """dcc's distance to the loop's own equilibrium and the duty drift that closing it gives.

    response is the slope that a start one volt above the equilibrium
    gives over the same tail (nominal probe, negative for a restoring
    loop), scaled by the seed's own clk mean slope, since the loop's gain
    is in proportion to it. The loop settles within a few of its time
    constants (printed per N), well inside HORIZON_NS, so the whole
    distance is the drift over HORIZON_NS.
    """
    gain = response["slope_per_volt"] * solved["mean_slope"] / response["mean_slope"]
    distance = figures["dcc_slope"] / -gain
    return {"distance": distance, "drift": 100 * solved["duty_slope"] * distance,
            "resolution": 100 * abs(solved["duty_slope"]) * RESOLUTION_SIGMAS * figures["slope_error"] / abs(gain),
            "linear": 100 * solved["duty_slope"] * figures["dcc_slope"] * HORIZON_NS * 1e-9}


def states_at(bench, label, seed, offset, levels, nominal_start):
    """Merged and trimmed corrector's states with dcc at each level; the first point, unshifted, checks the trim.

    The corrector's DC gain is finite, so its balance moves a little with
    dcc and a shift lands dcc a little off; the shifts are corrected once
    by that miss.
    """
    shifts = [level - offset["full"]["clk"] for level in levels]
    trims = {duty.SENSE_DEVICE: offset["trim"]}
    for attempt in range(3):
        states = bench.balance(f"{label}_state{attempt or ''}", seed, [0.0] + shifts, nominal_start, merge=True,
                               trims=trims)
        misses = [level - state["dcc"] for level, state in zip(levels, states[1:])]
        if max(abs(miss) for miss in misses) <= STATE_TOLERANCE:
            break
        shifts = [shift + miss for shift, miss in zip(shifts, misses)]
    else:
        raise measure.MeasureError(f"{label}: the state deck missed dcc by up to {1e6 * max(map(abs, misses)):.1f} uV")
    return offset_of(states[0]) - offset_of(offset["full"]), states[1:]


def rebalanced(solved, state, gate_line):
    """The solved point moved to where clk's mean meets the balance at the solved dcc itself.

    The held copies solve against the balance at the corrector's own
    level; the state deck gives the balance (its clk) at the solved dcc,
    and the held line carries the difference into dcc.
    """
    slope, level = gate_line
    moved = (state["clk"] - solved["target"]) / solved["mean_slope"]
    gate = solved["gate"] + moved
    duty_points = [(point["gate"], point["duty"]) for point in solved["points"]]
    return solved | {"gate": gate, "dcc": (gate - solved["leak"] - level) / slope, "duty": duty.at(duty_points, gate),
                     "target": state["clk"], "rebalance": moved / slope}


def corrected(bench, label, seed, rings, context, nominal_start):
    """Equilibrium and released run at every N for one seed, or the nominal for None.

    The nominal's released runs carry a probe copy PROBE above the solved
    dcc, whose slope against the solved copy's gives the loop's response
    for the projections of every seed.
    """
    offset = corrector_offset(bench, label, seed, nominal_start)
    target = offset["full"]["clk"]
    probing = seed is None
    solved = {}
    for n in N_VALUES:
        reference = context.get(n, {})
        solved[n] = equilibrium(bench, f"{label}_n{n}", seed, rings[n], target, context["gate_line"],
                                context["clamps"], reference)
    _, states = states_at(bench, label, seed, offset, [solved[n]["dcc"] for n in N_VALUES], nominal_start)
    solved = {n: rebalanced(solved[n], state, context["gate_line"]) for n, state in zip(N_VALUES, states)}
    if not probing:
        solved = {n: shifted(solved[n], context[n]["bias"], context["gate_line"]) for n in N_VALUES}
    levels = [level for n in N_VALUES for level in ((solved[n]["dcc"], solved[n]["dcc"] + PROBE) if probing
                                                    else (solved[n]["dcc"],))]
    residual, states = states_at(bench, f"{label}_final", seed, offset, levels, nominal_start)
    trims = {duty.SENSE_DEVICE: offset["trim"]}
    rows, width = {}, 2 if probing else 1
    for index, n in enumerate(N_VALUES):
        own = states[width * index:width * (index + 1)]
        if probing:
            # A first released run gives what the loop adds to the ripple.
            _, phases = released(bench, f"{label}_n{n}_first_released", seed, rings[n]["series"], solved[n], own[:1],
                                 context["gate_line"], trims)
            running = running_ripple(phases, solved[n])
        else:
            running = context[n]["running"]
        figures, _ = released(bench, f"{label}_n{n}_released", seed, rings[n]["series"], solved[n], own,
                              context["gate_line"], trims, running)
        if probing:
            context[n] = {"mean_slope": solved[n]["mean_slope"], "ripple": solved[n]["ripple"],
                          "leak": solved[n]["leak"], "running": running,
                          "response": {"slope_per_volt": (figures[1]["dcc_slope"] - figures[0]["dcc_slope"]) / PROBE,
                                       "mean_slope": solved[n]["mean_slope"]}}
            if not context[n]["response"]["slope_per_volt"] < 0:
                raise measure.MeasureError(f"N = {n}: the probe copy's dcc slope does not turn back toward the "
                                           "equilibrium, so the loop gives no restoring response")
        if probing:
            # The held copies hold dcc without the ripple that the loop
            # gives it, and the nominal's own distance to the loop's
            # equilibrium is that bias of the held solve. Seeds are solved
            # with it, and the nominal runs again from its moved level.
            first = projection(figures[0], solved[n], context[n]["response"])
            context[n]["bias"] = first["distance"]
            solved[n] = shifted(solved[n], first["distance"], context["gate_line"])
            _, again = states_at(bench, f"{label}_n{n}_moved", seed, offset, [solved[n]["dcc"]], nominal_start)
            figures, _ = released(bench, f"{label}_n{n}_moved_released", seed, rings[n]["series"], solved[n], again,
                                  context["gate_line"], trims, running)
        rows[n] = ({"solved": solved[n], "offset": offset, "residual": residual, "ring_run": rings[n],
                    "response": context[n]["response"]} | figures[0] | projection(figures[0], solved[n],
                                                                                     context[n]["response"]))
    return rows


# ---------------------------------------------------------------- seeds
def seed_rings(bench, seed, points, nominal, context):
    """The seed's bias and ring run at every N, its buffer at the nominal equilibrium."""
    rings = {}
    for n in N_VALUES:
        run, bias, result = points[n]
        scattered = bench.bias(f"seed{seed}_n{n}", run.band, run.nbias, bias, seed)
        dcc = nominal[n]["solved"]["dcc"]
        ring_run = dataclasses.replace(run, nfix=scattered["nfix"], pbias=scattered["pbias"], stop_ns=ring_stop(n * F_REF),
                                       dcc=(dcc,), presets=ring_presets(context["gate_line"], dcc))
        rings[n] = bench.ring(f"seed{seed}_n{n}_ring", ring_run, seed, result["start"])
    return rings


# ---------------------------------------------------------------- clamps and stop
def divider_stop(frequency, code):
    cycles = DIVIDER_SETTLE_CYCLES + (DIVIDER_PERIODS + 1) * divider.ratio(code) + DIVIDER_SPARE_CYCLES
    return cycles / frequency


def clamp_cases(bench, points, gate_line, clamps, nominal):
    """clk swing and the divider's count with dcc held at each clamp, on the nominal replayed ph0."""
    swings, errors, rows = [], 0, []
    for n in CLAMP_N:
        series = points[n][2]["series"]
        ripple = nominal[n]["solved"]["ripple"]
        leak = nominal[n]["solved"]["leak"]
        copies = [duty.Copy(float(clamp), True, {"gate": divider_level(gate_line, clamp) + leak + ripple["gate"],
                                                 "idle": 0.0}) for clamp in clamps]
        wave = bench.replay(f"clamps_n{n}", None, series, copies, (CLAMP_PERIODS + 0.5) * series.period * 1e9)
        begin = series.period
        for index, clamp in enumerate(clamps):
            clk = wave[f"v({duty.node('clk', index)})"]
            high, low = duty.swing_reach(wave["time"], clk, bench.corner.vdd, begin)
            swings += [high, low]
            code = CODES[n]
            name = f"clamp_n{n}_{index}_count"
            try:
                times, values = duty.replay_period(wave["time"], clk, bench.level, begin)
                clk_duty = 100 * duty.settled_duty(wave["time"], clk, bench.level, begin)[0]
            except measure.MeasureError:
                rows.append((n, clamp, high, low, float("nan"), "none", DIVIDER_PERIODS))
                errors += DIVIDER_PERIODS
                continue
            frequency = 1 / times[-1]
            stop = divider_stop(frequency, code)
            output = f"{name}.txt"
            series = duty.harmonics(times, values, COUNT_HARMONICS, samples=2048)
            bench.run(name, duty.count_deck(bench.corner, name, series, stop * 1e9, code, output), [output])
            count_wave = measure.read_wrdata(bench.corner.folder / output, t_stop=stop)
            edges = measure.crossings(count_wave["time"], count_wave["v(vco_clk)"], bench.level, "rise")
            fb = measure.crossings(count_wave["time"], count_wave["v(fb)"], bench.level, "rise")
            counts = divider.settled_counts(edges, fb, DIVIDER_SETTLE_CYCLES / frequency)
            wrong = divider.count_errors(counts, divider.ratio(code), DIVIDER_PERIODS)
            errors += wrong
            rows.append((n, clamp, high, low, clk_duty, " ".join(str(count) for count in counts) or "none", wrong))
    return swings, errors, rows


def stopped_case(bench, points):
    """pbias held at vdd from a start at 0 V: after a pre-run, clk over STOPPED_NS.

    The case prints how far each saved node moves over the window after
    the pre-run (the largest, and clk's), which shows the state that the
    window holds is the resting one and not a transient of the start.
    """
    run, _, _ = points[STOPPED_N]
    begin = STOP_PRE_NS
    stop = begin + STOPPED_NS
    output = "stopped.txt"
    text = duty.stopped_deck(bench.corner, "stopped", run, stop, STOPPED_STEP_PS, output)
    bench.run("stopped", bench.seeded(text, HELD[1:], None), [output])
    wave = measure.read_wrdata(bench.corner.folder / output, t_stop=stop * 1e-9)
    window = wave["time"] >= begin * 1e-9
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"the stopped run has no samples after {begin} ns")
    time = wave["time"][window]
    changes = {column: float(np.ptp(wave[column][window])) for column in duty.STOPPED_COLUMNS}
    moving = max(changes, key=changes.get)
    return {"edges": duty.edge_count(time, wave["v(clk)"][window], bench.level),
            "distance": duty.rail_distance(time, wave["v(clk)"][window], bench.corner.vdd),
            "change": changes[moving], "moving": moving, "clk_change": changes["v(clk)"],
            "pre_edges": duty.edge_count(wave["time"][~window], wave["v(clk)"][~window], bench.level),
            "dcc": float(wave["v(dcc)"][window][-1]), "idle": float(wave["v(xcorrector.idle)"][window][-1]),
            "clk": float(wave["v(clk)"][window][-1])}


def settling(bench, worst, clamps, context, nominal_start):
    """Settling of the worst seed released from dcc held at each clamp, on its replayed ph0.

    The copies start from a held replay at each clamp (gate and avg at
    their running levels there) and the corrector's own operating point
    with dcc as near the clamp as its output reaches.
    """
    seed, n, row = worst
    series = row["ring_run"]["series"]
    gate_line = context["gate_line"]
    ripple = row["solved"]["ripple"]
    leak = row["solved"]["leak"]
    held, _ = held_copies(bench, "settling_held", seed, series, clamps, gate_line, ripple, row["offset"]["full"]["clk"],
                          leak)
    balance_clk = row["offset"]["full"]["clk"]
    trims = {duty.SENSE_DEVICE: row["offset"]["trim"]}
    states = bench.balance("settling_state", seed, [clamp - balance_clk for clamp in clamps], nominal_start,
                           merge=True, trims=trims)
    copies = []
    for clamp, point, state in zip(clamps, held, states):
        presets = {item: state[item] for item in STATE_PRESETS}
        presets |= {"gate": divider_level(gate_line, clamp) + leak + point["ripple"]["gate"],
                    "avg": point["mean"] + point["ripple"]["avg"], "idle": 0.0}
        copies.append(duty.Copy(float(clamp), False, presets, HOLD_NS))
    wave = bench.replay("settling", seed, series, copies, SETTLING_NS, trims)
    lines = []
    for index, clamp in enumerate(clamps):
        clk = wave[f"v({duty.node('clk', index)})"]
        starts, duties = duty.period_duties(wave["time"], clk, bench.level, SETTLE_NS * 1e-9)
        settle, final = duty.settling_time(starts, duties, SETTLING_BAND)
        lines.append((clamp, settle, final))
    return lines


# ---------------------------------------------------------------- report
def sigma_line(name, values):
    print(f"{name} = {duty.spread(values):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settling", action="store_true",
                        help=f"also the settling from each clamp at the worst seed (or {SETTLING_ENV}=1)")
    options = parser.parse_args()
    with_settling = options.settling or os.environ.get(SETTLING_ENV, "") not in ("", "0")
    corner = spice.corner_from_env()
    bench = Bench(corner)

    # gate line, the corrector's nominal balance and clamps
    gate_line = bench.gate_line()
    _, merged_start = bench.balance("nominal_merged_start", None, [0.0], merge=True, everything=True)
    _, nominal_start = bench.balance("nominal_start", None, [0.0], merged_start, everything=True)
    # The low clamp is vss, where park holds dcc, below the output's own
    # reach. The high one is the output's reach, from the merged units.
    extremes = sorted(state["dcc"] for state in bench.balance("clamps_op", None, [corner.vdd, -corner.vdd],
                                                               merge=True))
    clamps = [0.0, extremes[1]]
    context = {"gate_line": gate_line, "clamps": clamps}

    # nominal lock points, the nominal equilibrium at each N
    fvmid, chosen, starts = search_bands(bench, gate_line)
    points = {n: tune(bench, n, chosen[n], fvmid[chosen[n]], starts[chosen[n]], gate_line) for n in N_VALUES}
    nominal = corrected(bench, "nominal", None, {n: points[n][2] for n in N_VALUES}, context, nominal_start)
    spent = {"nominal": bench.cpu}

    # seeds
    rows = {}
    for seed in mismatch.SEEDS:
        rings = seed_rings(bench, seed, points, nominal, context)
        rows[seed] = corrected(bench, f"seed{seed}", seed, rings, context, nominal_start)
    spent["seeds"] = bench.cpu - sum(spent.values())

    # clamps, stop and settling
    swings, count_errors, clamp_rows = clamp_cases(bench, points, gate_line, clamps, nominal)
    spent["clamps"] = bench.cpu - sum(spent.values())
    stopped = stopped_case(bench, points)
    spent["stopped"] = bench.cpu - sum(spent.values())
    worst = max(((seed, n, rows[seed][n]) for seed in mismatch.SEEDS for n in N_VALUES),
                key=lambda item: abs(item[2]["duty"] - 50))
    settled = settling(bench, worst, clamps, context, nominal_start) if with_settling else []
    if settled:
        spent["settling"] = bench.cpu - sum(spent.values())
    report(corner, bench, gate_line, extremes, clamps, fvmid, points, nominal, rows, swings, count_errors,
           clamp_rows, stopped, worst, settled, spent)


def report(corner, bench, gate_line, extremes, clamps, fvmid, points, nominal, rows, swings, count_errors,
           clamp_rows, stopped, worst, settled, spent):
    every = [(seed, n, rows[seed][n]) for seed in mismatch.SEEDS for n in N_VALUES]
    print(f"# duty bench at {corner.name}: clk into 20 fF at vdd/2 with duty_corrector closing the loop, "
          f"{STEP_PS} ps steps, bias held at each seed's own operating point, seeds not retuned")
    print("# every device of ring_vco, pbias_gen, out_buffer and duty_corrector is offset by the seed; each seed's "
          "ring runs once with its buffer as ph0's load, and its last whole ph0 period, as "
          f"{HARMONICS} harmonics, drives the buffer and corrector in the held and released runs")
    print(f"# each seed starts at its own equilibrium: two copies with dcc held {1e3 * DCC_SPAN:.0f} mV either side "
          "of the level predicted from the ring run give clk's mean and duty against the gate's mean, the "
          "corrector's balance comes from its seeded operating point with every one of its 639 units, and one "
          f"released run from the solved dcc ({RELEASED_PERIODS} periods) fits a line through dcc's period means "
          f"from {FIT_FROM_NS} ns")
    print(f"# drift: the nominal released runs carry a probe copy {1e3 * PROBE:.0f} mV above the solved dcc; the "
          "difference of the two tail slopes is the loop's response to a start off its equilibrium. A seed's "
          "tail slope over that response (scaled by its clk mean slope) is its dcc distance to the loop's own "
          f"equilibrium, which the loop closes within a few response times, well inside {HORIZON_NS} ns; with the "
          "seed's duty slope it is the projected drift. The held copies hold dcc without the ripple the loop "
          "gives it; the nominal's first distance is that bias of the held solve (n*_held_bias_uv), every seed is "
          "solved with it, and the nominal runs again from its moved level. Resolution: "
          f"{RESOLUTION_SIGMAS} standard errors of the tail slope. drift_linear is the tail slope carried straight "
          f"over {HORIZON_NS} ns, which ignores the loop's restoring")
    print("# the transients merge the corrector's parallel units into one device a group (weak-inversion sum of "
          "their offsets); the merged balance differs from the full units' by merge_error, and the merged avg-side "
          "sense device is trimmed by that so the released loop balances where the full units do (trim_residual)")
    print("# a seed's figure is clk's duty over the whole periods of its released run's tail")
    print(f"# gate = {gate_line[0]:.4f} dcc + {gate_line[1]:.4f} V, dcc reaches {extremes[0]:.4f} to "
          f"{extremes[1]:.4f} V while running, clamp cases at {clamps[0]:.4f} (park) and {clamps[1]:.4f} V")
    for band in BANDS:
        print(f"band{band}_fvmid_ghz = {fvmid[band] / 1e9:.4f}")

    print("#  N  band  nbias_V  f_nom_GHz  dcc_nom_V  clk_nom_%  drift_nom_%  response_1/ns  clk_min_%  clk_max_%"
          "  clk_sigma_%  open_min_%  open_max_%")
    everything, drifts, resolutions, linears, ring_all = [], [], [], [], []
    for n in N_VALUES:
        run, _, result = points[n]
        row = nominal[n]
        response = -1e-9 * row["response"]["slope_per_volt"]
        frequencies = [rows[seed][n]["ring_run"]["frequency"] for seed in mismatch.SEEDS]
        clk = [rows[seed][n]["duty"] for seed in mismatch.SEEDS]
        opened = [100 * rows[seed][n]["ring_run"]["duty"] for seed in mismatch.SEEDS]
        everything += clk
        for item in [rows[seed][n] for seed in mismatch.SEEDS] + [row]:
            drifts.append(abs(item["drift"]))
            resolutions.append(item["resolution"])
            linears.append(abs(item["linear"]))
        ring_all += [rows[seed][n]["ring_run"]["ring"] for seed in mismatch.SEEDS]
        print(f"# {n:2d}  {run.band:4d}  {run.nbias:7.4f}  {result['frequency'] / 1e9:9.4f}"
              f"  {row['solved']['dcc']:9.4f}  {row['duty']:9.3f}  {row['drift']:+11.4f}  {response:13.4f}"
              f"  {min(clk):9.3f}  {max(clk):9.3f}  {duty.spread(clk):11.3f}  {min(opened):10.3f}  {max(opened):10.3f}")
        print(f"n{n}_band = {run.band}")
        print(f"n{n}_nbias_v = {run.nbias:.5f}")
        print(f"n{n}_nominal_ghz = {result['frequency'] / 1e9:.4f}")
        print(f"n{n}_seed_low_pct = {100 * abs(min(frequencies) / result['frequency'] - 1):.3f}")
        print(f"n{n}_seed_high_pct = {100 * abs(max(frequencies) / result['frequency'] - 1):.3f}")
        print(f"n{n}_nominal_pct = {row['duty']:.3f}")
        print(f"n{n}_loop_response_per_ns = {response:.4f}")
        print(f"n{n}_held_bias_uv = {1e6 * row['solved']['bias']:.1f}")
        print(f"n{n}_min_pct = {min(clk):.3f}")
        print(f"n{n}_max_pct = {max(clk):.3f}")
        sigma_line(f"n{n}_sigma_pct", clk)

    print("# seed  N  f_GHz   offset_mV  merge_uV  trim_res_uV  target_%  dcc_V     held_%   clk_%    "
          "slope_uV/ns  dist_uV  drift_%   resol_%  linear_%  open_%   ph0_%")
    for seed in mismatch.SEEDS:
        for n in N_VALUES:
            row = rows[seed][n]
            offset = row["offset"]
            target = 50 + 100 * offset_of(offset["full"]) / corner.vdd
            merge = offset_of(offset["merged"]) - offset_of(offset["full"])
            print(f"# {seed}  {n:2d}  {row['ring_run']['frequency'] / 1e9:6.4f}  {1e3 * offset_of(offset['full']):9.3f}"
                  f"  {1e6 * merge:8.1f}  {1e6 * row['residual']:11.1f}  {target:8.3f}  {row['solved']['dcc']:8.5f}"
                  f"  {100 * row['solved']['duty']:7.3f}  {row['duty']:7.3f}  {1e-3 * row['dcc_slope']:+11.3f}"
                  f"  {1e6 * row['distance']:+7.1f}  {row['drift']:+8.4f}  {row['resolution']:7.4f}"
                  f"  {row['linear']:+8.3f}  {100 * row['ring_run']['duty']:7.3f}  {row['ring_run']['ring']:7.3f}")

    print("# n  clamp_V  high_%  low_%  clk_%  fb_counts  wrong")
    for n, clamp, high, low, clk_duty, counts, wrong in clamp_rows:
        print(f"# {n:2d}  {clamp:7.4f}  {100 * high:6.2f}  {100 * low:6.2f}  {clk_duty:6.2f}  {counts}  {wrong}")
    print(f"# stopped: pbias at vdd from a start at 0 V, {stopped['pre_edges']} clk edges in the {STOP_PRE_NS} ns "
          f"pre-run; over the {STOPPED_NS} ns after it clk ends at {1e3 * stopped['clk']:.4f} mV, dcc at "
          f"{1e3 * stopped['dcc']:.3f} mV, idle at {stopped['idle']:.4f} V; clk moves {1e3 * stopped['clk_change']:.5f} mV "
          f"and no saved node more than {1e3 * stopped['change']:.4f} mV ({stopped['moving']})")
    for clamp, settle, final in settled:
        print(f"# settling of seed {worst[0]} at N = {worst[1]} from dcc = {clamp:.4f} V: "
              f"{1e9 * settle:.1f} ns to within {100 * SETTLING_BAND:.1f} %, final {100 * final:.3f} % "
              f"(released run {worst[2]['duty']:.3f} %)")
    for index, (clamp, settle, final) in enumerate(settled):
        print(f"settle_{'low' if index == 0 else 'high'}_ns = {1e9 * settle:.1f}")
        print(f"settle_{'low' if index == 0 else 'high'}_final_pct = {100 * final:.3f}")

    targets = [50 + 100 * offset_of(rows[seed][N_VALUES[0]]["offset"]["full"]) / corner.vdd for seed in mismatch.SEEDS]
    merges = [100 * abs(offset_of(rows[seed][N_VALUES[0]]["offset"]["merged"])
                        - offset_of(rows[seed][N_VALUES[0]]["offset"]["full"])) / corner.vdd
              for seed in mismatch.SEEDS]
    residuals = [100 * abs(rows[seed][N_VALUES[0]]["residual"]) / corner.vdd for seed in mismatch.SEEDS]
    held_gap = max(abs(row["duty"] - 100 * row["solved"]["duty"]) for _, _, row in every)
    print(f"drift_max_pct = {measure.worst_max(drifts):.4f}")
    print(f"drift_resolution_max_pct = {measure.worst_max(resolutions):.4f}")
    print(f"drift_linear_max_pct = {measure.worst_max(linears):.3f}")
    print(f"merge_error_max_pct = {measure.worst_max(merges):.4f}")
    print(f"trim_residual_max_pct = {measure.worst_max(residuals):.5f}")
    print(f"held_released_gap_max_pct = {held_gap:.4f}")
    print(f"replay_error_max_ps = {max(row['ring_run']['replay_ps'] for _, _, row in every):.4f}")
    sigma_line("sigma_offset_pct", targets)
    sigma_line("sigma_all_pct", everything)
    print(f"offset_share_pct = {100 * duty.spread(targets) ** 2 / duty.spread(everything) ** 2:.1f}")
    print(f"clamp_swing_min_pct = {100 * measure.worst_min(swings):.2f}")
    print(f"clamp_count_errors = {count_errors}")
    print(f"stopped_clk_edges = {stopped['edges']}")
    print(f"stopped_clk_rail_mv = {1e3 * stopped['distance']:.3f}")
    print(f"stopped_change_mv = {1e3 * stopped['change']:.4f}")
    print(f"ring_min_pct = {measure.worst_min(ring_all):.3f}")
    print(f"ring_max_pct = {measure.worst_max(ring_all):.3f}")
    print(f"drawn_sigma_mv = {1e3 * duty.spread(bench.drawn.values()):.3f}")
    print(f"sigma_vth_mv = {1e3 * mismatch.SIGMA_VTH:.1f}")
    print(f"seeds = {len(mismatch.SEEDS)}")
    print(f"min_pct = {measure.worst_min(everything):.3f}")
    print(f"max_pct = {measure.worst_max(everything):.3f}")
    print("# simulator CPU by part: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items()))
    print(f"cpu_s = {bench.cpu:.1f}")

    # A seed whose start is not its equilibrium has no settled figure.
    if measure.worst_max(drifts) >= DRIFT_LIMIT_PCT or measure.worst_max(resolutions) >= DRIFT_LIMIT_PCT:
        raise measure.MeasureError(f"a released run projects {measure.worst_max(drifts):.4f} % of drift over "
                                   f"{HORIZON_NS} ns, resolved to {measure.worst_max(resolutions):.4f} %, "
                                   f"against {DRIFT_LIMIT_PCT} %")


if __name__ == "__main__":
    spice.bench(main, "duty")
