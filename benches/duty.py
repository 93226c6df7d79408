#!/usr/bin/env python3
# ------------------------------------------------------------------
# duty.py  clk duty cycle with the duty corrector under mismatch
# ------------------------------------------------------------------
import argparse
import dataclasses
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
NUDGE, NUDGES = 0.0005, 2        # V, retries of a seed's held runs
STEP_PS = 2
SETTLE_NS = 0.2
# One whole clk period from the first rise after SETTLE_NS, with room for
# a seed that runs a few percent slow.
STOP_PERIODS = 2.3
RELEASED_PERIODS = 3.3
HOLD_NS = 0.1                    # dcc held at its start through the ring's first edges
HOLD_SETTLE_NS = 0.65            # until the hold's conductance is below 10 nS
# Bands 0 to 2 run near 1.8 to 2.2 GHz at ss, where 0.6 ns after the
# settling time holds too few edges for a frequency.
SEARCH_STOP_NS = {0: 1.4, 1: 1.4, 2: 1.2}
SEARCH_STOP_DEFAULT_NS = 0.8
BIASED = ["pbias_gen"]
HELD = ["ring_vco", "out_buffer", "duty_corrector"]
CORRECTOR = ["duty_corrector"]

# held levels and presets
DCC_START = 0.35                 # V, first dcc level before the nominal equilibrium is known
GATE_LEAD = -0.30                # V, gate against its mean at the start, ph0 starting low
DCC_SPAN = 0.04                  # V, each held copy from the nominal equilibrium
PRESET_STEP = 0.010              # V, between the presets of two copies
GATE_LEVELS = (0.20, 0.50)       # V, dcc for the gate's DC level

# released runs and special cases
HORIZON_NS = 300
STOPPED_NS = 200
STOPPED_STEP_PS = 100
SETTLING_NS = 300
SETTLING_BAND = 0.001
SETTLING_STEP_PS = 2
# Every PWL corner is a breakpoint, so the replayed period keeps only the
# samples needed to stay within 2 mV of the simulated clk.
REPLAY_TOLERANCE = 0.002
DIVIDER_SETTLE_CYCLES = 8
DIVIDER_PERIODS = 2
DIVIDER_SPARE_CYCLES = 2
CODES = {ratio: code for code, ratio in divider.RATIOS.items()}
COLUMNS = ["v(xbuffer.gate)", "v(xcorrector.avg)"]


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

    def seeded(self, text, blocks, seed):
        """The deck with the blocks offset by the seed, or inlined with no offset for None, units merged."""
        if seed is None:
            text, _ = mismatch.scatter(text, blocks, 0, sigma=0.0)
        else:
            text, drawn = mismatch.scatter(text, blocks, seed)
            self.drawn |= {(seed, path): value for path, value in drawn.items()}
        text, _ = duty.merge_units(text)
        return text

    # ------------------------------------------------------------ operating points
    def bias(self, name, band, nbias, start=None, seed=None):
        """Operating point of bias and pbias_gen, pbias_gen offset by seed when given."""
        listing = f"{name}_op.txt"
        text = duty.bias_deck(self.corner, band, nbias, listing, start)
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

    def balance(self, name, seed, shifts, start=None):
        """The corrector alone with clk following dcc, one operating point a shift."""
        listing = f"{name}.txt"
        (self.corner.folder / listing).unlink(missing_ok=True)
        text = self.seeded(duty.offset_deck(self.corner, name, shifts, listing, start), CORRECTOR, seed)
        self.run(name, text, [listing])
        names = ["dcc"] + [duty.node(item) for item in duty.STATE_NODES]
        values = {item: duty.read_printed(self.corner.folder / listing, f"v({item})", len(shifts)) for item in names}
        return [{item: values[item][index] for item in names} for index in range(len(shifts))]

    # ------------------------------------------------------------ held runs
    def held(self, name, runs, seed=None, start=None, nudges=0, stretch=False, frequency_only=False, waves_only=False):
        outputs = [f"{name}_{index}.txt" for index in range(len(runs))]
        copies = len(runs[0].dcc)
        columns = [f"v({duty.node(item, copy)})" for copy in range(copies) for item in ("gate", "avg")]
        columns += [f"v({duty.node('clk', copy)})" for copy in range(copies)]

        # As in the model bench's settled points, a run whose operating
        # point fails is tried again with nbias half a millivolt higher.
        for attempt in range(nudges + 1):
            text = duty.held_deck(self.corner, name, runs, STEP_PS, name, start, columns)
            text = self.seeded(text, HELD if seed is not None else HELD[1:], seed)
            try:
                log = self.run(name, text, outputs)
                duty.check_start(log, self.corner.vdd, duty.qualified(runs[0].presets))
                break
            except spice.SpiceError:
                if attempt == nudges:
                    raise
                print(f"# {name}: operating point failed, nbias moved by {NUDGE * 1e3:.1f} mV")
                runs = [dataclasses.replace(run, nbias=run.nbias + NUDGE) for run in runs]

        results, frequencies = [], []
        settle = SETTLE_NS * 1e-9
        for run, output in zip(runs, outputs):
            wave = measure.read_wrdata(self.corner.folder / output, t_stop=run.stop_ns * 1e-9)
            frequency = duty.pooled_frequency(wave, duty.HELD_NODES, self.level, settle)
            frequencies.append(frequency)
            if frequency_only or waves_only:
                results.append({"frequency": frequency, "wave": wave, "log": log, "run": run})
                continue
            try:
                ring, _ = duty.settled_duty(wave["time"], wave["v(ph0)"], self.level, settle)
                points = []
                for copy in range(copies):
                    clk = f"v({duty.node('clk', copy)})"
                    gate, avg = (f"v({duty.node(item, copy)})" for item in ("gate", "avg"))
                    point = duty.held_point(wave | {"v(clk)": wave[clk]}, self.level, settle, [gate, avg, clk])
                    points.append({"duty": point["duty"], "gate": point["means"][gate], "avg": point["means"][avg],
                                   "mean": point["means"][clk], "dcc": run.dcc[copy],
                                   "presets": run.presets[copy] if run.presets else {}})
            except measure.MeasureError:
                if not stretch:
                    raise
                results = None
                continue
            if results is not None:
                results.append({"frequency": frequency, "ring": 100 * ring, "copies": points, "log": log})
        if results is not None:
            return results

        # A seed 20 % slower than nominal can end its window short of a
        # whole period, so the deck runs once more with each window set by
        # the run's own frequency.
        print(f"# {name}: fewer than two rising edges, run again with longer windows")
        longer = [dataclasses.replace(run, stop_ns=max(run.stop_ns, stop_ns(frequency)))
                  for run, frequency in zip(runs, frequencies)]
        return self.held(name, longer, seed, start, nudges)

    # ------------------------------------------------------------ released runs
    def released(self, name, run, seed, start, stop, step_ps=STEP_PS, ring_stopped=False, hold_ns=HOLD_NS):
        output = f"{name}.txt"
        run = dataclasses.replace(run, stop_ns=stop)

        # A run whose operating point fails or leaves a node outside the
        # rails is tried again from the logic levels alone, then with nbias
        # half a millivolt higher.
        tries = [(start, 0.0), (None, 0.0), (None, NUDGE)]
        for attempt, (values, nudge) in enumerate(tries):
            tried = dataclasses.replace(run, nbias=run.nbias + nudge)
            text = duty.released_deck(self.corner, name, tried, step_ps, output, values, COLUMNS, ring_stopped, hold_ns)
            text = self.seeded(text, HELD if seed is not None else HELD[1:], seed)
            try:
                log = self.run(name, text, [output])
                duty.check_start(log, self.corner.vdd, duty.qualified(run.presets[:1]))
                break
            except spice.SpiceError as error:
                if attempt == len(tries) - 1:
                    raise
                print(f"# {name}: {error}, tried again")
        return measure.read_wrdata(self.corner.folder / output, t_stop=stop * 1e-9)


def stop_ns(frequency, periods=STOP_PERIODS, settle=SETTLE_NS):
    return settle + periods * 1e9 / frequency


def start_presets(gate_line, dcc, lead=GATE_LEAD, avg=None):
    slope, level = gate_line
    return {"gate": slope * dcc + level + lead, "avg": DCC_START if avg is None else avg}


# ---------------------------------------------------------------- nominal
def search_bands(bench, gate_line):
    """Frequency at vmid of every band, nominal, and the band that search keeps for each N."""
    vmid = bench.corner.vdd / 2
    starts, fvmid = {}, {}
    for band in BANDS:
        starts[band] = bench.bias(f"search{band}", band, vmid)
        run = duty.HeldRun(band, vmid, starts[band]["nfix"], starts[band]["pbias"],
                           SEARCH_STOP_NS.get(band, SEARCH_STOP_DEFAULT_NS), (DCC_START,),
                           (start_presets(gate_line, DCC_START),))
        result = bench.held(f"search{band}_ring", [run], nudges=NUDGES, frequency_only=True)[0]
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
        run = duty.HeldRun(band, nbias, bias["nfix"], bias["pbias"], stop_ns(target), (DCC_START,),
                           (start_presets(gate_line, DCC_START),))
        # The ring's operating point at ff can run off to kilovolts without
        # starting values, so every step starts from the band's search run.
        result = bench.held(f"tune{n}_{step}_ring", [run], start=start["ring"], nudges=NUDGES, frequency_only=True)[0]
        run, nbias = result["run"], result["run"].nbias
        if abs(result["frequency"] / target - 1) <= FREQUENCY_TOLERANCE:
            result["start"] = duty.initial_solution(result["log"])
            return run, bias, result
        points.append((nbias, result["frequency"]))
        (low, f_low), (high, f_high) = points[-2], points[-1]
        nbias = high + (target - f_high) * (high - low) / (f_high - f_low)
    raise measure.MeasureError(f"N = {n}, band {band}: nominal frequency not within "
                               f"{100 * FREQUENCY_TOLERANCE:.2f} % after {SECANT_STEPS} steps")


# ---------------------------------------------------------------- equilibrium
def start_offsets(copies, name, target, weight):
    """Each copy's start offset of a preset node, from the weight of its preset."""
    return [copy[name] - copy[target] - weight * (copy["presets"][name] - copy[target]) for copy in copies]


def equilibrium(copies, balance_avg, gate_line, weights, clamps):
    """The dcc at which the corrector's inputs balance, from two held copies, and the presets there.

    The copies give clk's mean and duty against the gate's mean. The
    solved gate mean is turned into dcc through the gate's DC line, and
    the presets of gate and avg are those whose window means land on the
    solved levels, with the start offsets of the copies interpolated.
    """
    slope, level = gate_line
    gates = [copy["gate"] for copy in copies]
    gate, _ = duty.solve_level(list(zip(gates, [copy["mean"] for copy in copies])), balance_avg)
    dcc = (gate - level) / slope
    if not clamps[0] <= dcc <= clamps[1]:
        raise measure.MeasureError(f"the balance needs dcc = {dcc:.4f} V, outside the clamps "
                                   f"{clamps[0]:.4f} to {clamps[1]:.4f} V")
    duty_points = list(zip(gates, [copy["duty"] for copy in copies]))
    for copy in copies:
        copy["target"] = slope * copy["dcc"] + level
    gate_offset = duty.at(list(zip(gates, start_offsets(copies, "gate", "target", weights["gate"]))), gate)
    avg_offset = duty.at(list(zip(gates, start_offsets(copies, "avg", "mean", weights["avg"]))), gate)
    presets = {"gate": duty.preset_for(gate, weights["gate"], gate_offset),
               "avg": duty.preset_for(balance_avg, weights["avg"], avg_offset), "idle": 0.0}
    return {"dcc": dcc, "gate": gate, "duty": duty.at(duty_points, gate),
            "duty_slope": duty.line_through(duty_points)[0] * slope, "presets": presets,
            "gate_offset": gate_offset}


def released_figures(wave, level, duty_slope):
    """Duty over the whole periods after the settling time and the projected drift from dcc's slope."""
    settle = SETTLE_NS * 1e-9
    clk_duty, periods = duty.settled_duty(wave["time"], wave["v(clk)"], level, settle)
    rises = measure.crossings(wave["time"], wave["v(clk)"], level, "rise")
    slope = duty.period_slope(wave["time"], wave["v(dcc)"], rises[rises >= (HOLD_NS + HOLD_SETTLE_NS) * 1e-9])
    return {"duty": 100 * clk_duty, "periods": periods, "dcc_slope": slope,
            "drift": duty.projected_drift(slope, duty_slope, HORIZON_NS * 1e-9)}


def state_presets(state):
    return {item: state[duty.node(item)] for item in ("diff_avg", "diff_ref", "integ", "zero")}


def calibrate(bench, n, point, gate_line, clamps):
    """Nominal equilibrium at one N from four held copies, and the weights of the gate and avg presets.

    The first two copies hold dcc on either side, the third and fourth
    repeat the first with the gate or avg preset moved by PRESET_STEP.
    """
    nominal, _, result = point
    low, high = DCC_START - DCC_SPAN, DCC_START + DCC_SPAN
    first = start_presets(gate_line, low)
    presets = (first, start_presets(gate_line, high), first | {"gate": first["gate"] + PRESET_STEP},
               first | {"avg": first["avg"] + PRESET_STEP})
    run = dataclasses.replace(nominal, dcc=(low, high, low, low), presets=presets)
    held = bench.held(f"nominal_n{n}", [run], start=result["start"])[0]
    copies = held["copies"]
    weights = {"gate": (copies[2]["gate"] - copies[0]["gate"]) / PRESET_STEP,
               "avg": (copies[3]["avg"] - copies[0]["avg"]) / PRESET_STEP}
    balance = bench.balance(f"nominal_balance_n{n}", None, [0.0])[0]
    solved = equilibrium(copies[:2], balance[duty.node("avg")], gate_line, weights, clamps)
    state = bench.balance(f"nominal_state_n{n}", None, [solved["dcc"] - balance["dcc"]])[0]
    run = dataclasses.replace(nominal, dcc=solved["dcc"], presets=(solved["presets"] | state_presets(state),))
    wave = bench.released(f"nominal_n{n}_released", run, None, result["start"], stop_ns(n * F_REF, RELEASED_PERIODS, HOLD_NS + HOLD_SETTLE_NS))
    figures = released_figures(wave, bench.level, solved["duty_slope"])
    return {"weights": weights, "solved": solved, "released": figures, "ring": held["ring"], "balance": balance,
            "open": 100 * duty.at([(copy["gate"], copy["duty"]) for copy in copies[:2]],
                                  gate_line[0] * DCC_START + gate_line[1])}


# ---------------------------------------------------------------- seeds
def seed_presets(calibration, gate_line, dcc):
    """Presets that start a copy at dcc with the nominal start offsets."""
    solved = calibration["solved"]
    gate = duty.preset_for(gate_line[0] * dcc + gate_line[1], calibration["weights"]["gate"], solved["gate_offset"])
    return {"gate": gate, "avg": solved["presets"]["avg"]}


def seed_runs(bench, seed, points, calibration, gate_line, clamps):
    """Equilibrium, released run and figures of one seed at every N."""
    held, held_runs, starts = [], [], {}
    for n in N_VALUES:
        nominal, bias, result = points[n]
        scattered = bench.bias(f"seed{seed}_n{n}", nominal.band, nominal.nbias, bias, seed)
        centre = calibration[n]["solved"]["dcc"]
        presets = [seed_presets(calibration[n], gate_line, dcc) for dcc in (centre - DCC_SPAN, centre + DCC_SPAN)]
        held_runs.append(duty.HeldRun(nominal.band, nominal.nbias, scattered["nfix"], scattered["pbias"],
                                      nominal.stop_ns, (centre - DCC_SPAN, centre + DCC_SPAN), tuple(presets)))
        starts[n] = result["start"]
        held += bench.held(f"seed{seed}_n{n}_held", held_runs[-1:], seed, starts[n], nudges=NUDGES, stretch=True)

    # Seeds start from the nominal balance. At ss one seed's balance was
    # found with the sense pair's loads near 0.48 V and the integrator's
    # pair cut off, which read as an 18 mV offset.
    start = calibration[16]["balance"]
    balance = bench.balance(f"seed{seed}_balance", seed, [0.0], start)[0]
    solved = {n: equilibrium(result["copies"], balance[duty.node("avg")], gate_line,
                             calibration[n]["weights"], clamps) for n, result in zip(N_VALUES, held)}
    states = bench.balance(f"seed{seed}_state", seed, [solved[n]["dcc"] - balance["dcc"] for n in N_VALUES], start)

    rows = {}
    for n, result, run, state in zip(N_VALUES, held, held_runs, states):
        release = dataclasses.replace(run, dcc=solved[n]["dcc"], presets=(solved[n]["presets"] | state_presets(state),))
        wave = bench.released(f"seed{seed}_n{n}_released", release, seed, starts[n],
                              stop_ns(result["frequency"], RELEASED_PERIODS, HOLD_NS + HOLD_SETTLE_NS))
        rows[n] = {"frequency": result["frequency"], "ring": result["ring"], "solved": solved[n],
                   "offset": balance[duty.node("avg")] - balance[duty.node("ref")],
                   "open": 100 * duty.at([(copy["gate"], copy["duty"]) for copy in result["copies"]],
                                         gate_line[0] * calibration[n]["solved"]["dcc"] + gate_line[1]),
                   "run": release} | released_figures(wave, bench.level, solved[n]["duty_slope"])
    return rows


# ---------------------------------------------------------------- clamps and stop
def divider_stop(frequency, code):
    cycles = DIVIDER_SETTLE_CYCLES + (DIVIDER_PERIODS + 1) * divider.ratio(code) + DIVIDER_SPARE_CYCLES
    return cycles / frequency


def clamp_cases(bench, points, gate_line, clamps, calibration):
    """clk swing and the divider's count with dcc held at each clamp."""
    runs = []
    for n in CLAMP_N:
        nominal, _, result = points[n]
        presets = tuple(seed_presets(calibration[n], gate_line, clamp) for clamp in clamps)
        runs.append(dataclasses.replace(nominal, dcc=tuple(clamps), presets=presets))
    held = [bench.held(f"clamps_n{n}", [run], start=points[n][2]["start"], waves_only=True)[0]
            for n, run in zip(CLAMP_N, runs)]

    swings, errors, rows = [], 0, []
    settle = SETTLE_NS * 1e-9
    for n, result in zip(CLAMP_N, held):
        wave = result["wave"]
        for copy, clamp in enumerate(clamps):
            clk = wave[f"v({duty.node('clk', copy)})"]
            high, low = duty.swing_reach(wave["time"], clk, bench.corner.vdd, settle)
            swings += [high, low]
            code = CODES[n]
            name = f"clamp_n{n}_{copy}_count"
            try:
                times, values = duty.decimate(*duty.replay_period(wave["time"], clk, bench.level, settle), REPLAY_TOLERANCE)
            except measure.MeasureError:
                wrong = DIVIDER_PERIODS
                rows.append((n, clamp, high, low, float("nan"), "none", wrong))
                errors += wrong
                continue
            frequency = 1 / times[-1]
            stop = divider_stop(frequency, code)
            output = f"{name}.txt"
            bench.run(name, duty.count_deck(bench.corner, name, times, values, stop * 1e9, code, output), [output])
            count_wave = measure.read_wrdata(bench.corner.folder / output, t_stop=stop)
            edges = measure.crossings(count_wave["time"], count_wave["v(vco_clk)"], bench.level, "rise")
            fb = measure.crossings(count_wave["time"], count_wave["v(fb)"], bench.level, "rise")
            counts = divider.settled_counts(edges, fb, DIVIDER_SETTLE_CYCLES / frequency)
            wrong = divider.count_errors(counts, divider.ratio(code), DIVIDER_PERIODS)
            errors += wrong
            rows.append((n, clamp, high, low, 100 * float(np.mean(duty.period_duties(
                wave["time"], clk, bench.level, settle)[1])), " ".join(str(count) for count in counts) or "none", wrong))
    return swings, errors, rows


def stopped_case(bench, points):
    """The corrector closing the loop for STOPPED_NS with pbias at vdd, so the ring rests."""
    nominal, _, result = points[STOPPED_N]
    run = dataclasses.replace(nominal, pbias=bench.corner.vdd, dcc=None, presets=())
    wave = bench.released("stopped", run, None, None, STOPPED_NS, STOPPED_STEP_PS, ring_stopped=True, hold_ns=None)
    edges = duty.edge_count(wave["time"], wave["v(clk)"], bench.level)
    distance = duty.rail_distance(wave["time"], wave["v(clk)"], bench.corner.vdd)
    return edges, distance, wave["v(dcc)"][-1], wave["v(ph0)"].max()


def settling(bench, worst, clamps, points, gate_line, calibration):
    """Settling of the worst seed released from dcc at each clamp.

    The integrator starts where the corrector's own operating point puts
    it with dcc as near the clamp as its output reaches.
    """
    seed, n, row = worst
    _, _, result = points[n]
    start = calibration[16]["balance"]
    balance = bench.balance("settling_balance", seed, [0.0], start)[0]
    states = bench.balance("settling_state", seed, [clamp - balance["dcc"] for clamp in clamps], start)
    lines = []
    for index, (clamp, state) in enumerate(zip(clamps, states)):
        presets = (row["run"].presets[0] | seed_presets(calibration[n], gate_line, clamp) | state_presets(state),)
        run = dataclasses.replace(row["run"], dcc=clamp, presets=presets)
        wave = bench.released(f"settling_{index}", run, seed, result["start"], SETTLING_NS, SETTLING_STEP_PS, hold_ns=None)
        starts, duties = duty.period_duties(wave["time"], wave["v(clk)"], bench.level, SETTLE_NS * 1e-9)
        settle, final = duty.settling_time(starts, duties, SETTLING_BAND)
        lines.append((clamp, settle, final))
    return lines


# ---------------------------------------------------------------- report
def sigma_line(name, values):
    print(f"{name} = {duty.spread(values):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settling", action="store_true")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    bench = Bench(corner)

    # gate line, clamps and the nominal lock points
    gate_line = bench.gate_line()
    # The low clamp is vss, where park holds dcc, below the output's own reach.
    extremes = sorted(state["dcc"] for state in bench.balance("clamps_op", None, [corner.vdd, -corner.vdd]))
    clamps = [0.0, extremes[1]]
    fvmid, chosen, starts = search_bands(bench, gate_line)
    points = {n: tune(bench, n, chosen[n], fvmid[chosen[n]], starts[chosen[n]], gate_line) for n in N_VALUES}
    calibration = {n: calibrate(bench, n, points[n], gate_line, clamps) for n in N_VALUES}
    spent = {"nominal": bench.cpu}

    # seeds
    rows = {}
    for seed in mismatch.SEEDS:
        rows[seed] = seed_runs(bench, seed, points, calibration, gate_line, clamps)
    spent["seeds"] = bench.cpu - sum(spent.values())

    # clamps, stop and settling
    swings, count_errors, clamp_rows = clamp_cases(bench, points, gate_line, clamps, calibration)
    spent["clamps"] = bench.cpu - sum(spent.values())
    edges, distance, stopped_dcc, stopped_ph0 = stopped_case(bench, points)
    spent["stopped"] = bench.cpu - sum(spent.values())
    worst = max(((seed, n, rows[seed][n]) for seed in mismatch.SEEDS for n in N_VALUES),
                key=lambda item: abs(item[2]["duty"] - 50))
    settled = settling(bench, worst, clamps, points, gate_line, calibration) if options.settling else []

    # figures
    print(f"# duty bench at {corner.name}: clk into 20 fF at vdd/2 with duty_corrector closing the loop, "
          f"whole periods after {SETTLE_NS} ns, {STEP_PS} ps steps, bias held at each seed's own operating point")
    print("# each seed starts at its own equilibrium: two dcc levels held in one transient on copies of buffer and "
          "corrector give the duty slope, the corrector's balance comes from its seeded operating point, and the "
          f"released run from the solved dcc projects dcc's slope over {HORIZON_NS} ns")
    print("# the seed's figure is clk's duty read in its released run; the corrector's parallel units are merged "
          "into one device a group with the weak-inversion sum of their offsets")
    print("# the ring, replica and buffer share runs of the uncorrected bench are dropped to keep the CPU down")
    print(f"# gate = {gate_line[0]:.4f} dcc + {gate_line[1]:.4f} V, dcc reaches {extremes[0]:.4f} to {extremes[1]:.4f} V "
          f"while running, clamp cases at {clamps[0]:.4f} (park) and {clamps[1]:.4f} V")
    for band in BANDS:
        print(f"band{band}_fvmid_ghz = {fvmid[band] / 1e9:.4f}")
    print("#  N  band  nbias_V  f_nom_GHz  dcc_nom_V  clk_open_%  clk_nom_%  drift_nom_%  clk_min_%  clk_max_%"
          "  clk_sigma_%  open_min_%  open_max_%")
    everything, drifts, ring_all = [], [], []
    for n in N_VALUES:
        nominal, _, result = points[n]
        nominal_row = calibration[n]
        frequencies = [rows[seed][n]["frequency"] for seed in mismatch.SEEDS]
        clk = [rows[seed][n]["duty"] for seed in mismatch.SEEDS]
        opened = [rows[seed][n]["open"] for seed in mismatch.SEEDS]
        everything += clk
        drifts += [rows[seed][n]["drift"] for seed in mismatch.SEEDS]
        ring_all += [rows[seed][n]["ring"] for seed in mismatch.SEEDS]
        print(f"# {n:2d}  {nominal.band:4d}  {nominal.nbias:7.4f}  {result['frequency'] / 1e9:9.4f}"
              f"  {nominal_row['solved']['dcc']:9.4f}  {nominal_row['open']:10.3f}"
              f"  {nominal_row['released']['duty']:9.3f}  {nominal_row['released']['drift']:11.4f}"
              f"  {min(clk):9.3f}  {max(clk):9.3f}  {duty.spread(clk):11.3f}  {min(opened):10.3f}  {max(opened):10.3f}")
        print(f"n{n}_band = {nominal.band}")
        print(f"n{n}_nbias_v = {nominal.nbias:.5f}")
        print(f"n{n}_nominal_ghz = {result['frequency'] / 1e9:.4f}")
        print(f"n{n}_seed_low_pct = {100 * abs(min(frequencies) / result['frequency'] - 1):.3f}")
        print(f"n{n}_seed_high_pct = {100 * abs(max(frequencies) / result['frequency'] - 1):.3f}")
        print(f"n{n}_nominal_pct = {nominal_row['released']['duty']:.3f}")
        print(f"n{n}_min_pct = {min(clk):.3f}")
        print(f"n{n}_max_pct = {max(clk):.3f}")
        sigma_line(f"n{n}_sigma_pct", clk)

    print("# seed  N  f_GHz   offset_mV  target_%  dcc_V    clk_held_%  clk_%    drift_%  open_%   ph0_%")
    for seed in mismatch.SEEDS:
        for n in N_VALUES:
            row = rows[seed][n]
            target = 50 + 100 * row["offset"] / corner.vdd
            print(f"# {seed}  {n:2d}  {row['frequency'] / 1e9:6.4f}  {1e3 * row['offset']:9.3f}  {target:8.3f}"
                  f"  {row['solved']['dcc']:7.4f}  {100 * row['solved']['duty']:10.3f}  {row['duty']:7.3f}"
                  f"  {row['drift']:7.4f}  {row['open']:7.3f}  {row['ring']:7.3f}")

    print("# n  clamp_V  high_%  low_%  clk_%  fb_counts  wrong")
    for n, clamp, high, low, clk_duty, counts, wrong in clamp_rows:
        print(f"# {n:2d}  {clamp:7.4f}  {100 * high:6.2f}  {100 * low:6.2f}  {clk_duty:6.2f}  {counts}  {wrong}")
    print(f"# stopped: pbias at vdd for {STOPPED_NS} ns, ph0 at most {stopped_ph0:.4f} V, dcc ends at {stopped_dcc:.4f} V")
    for clamp, settle, final in settled:
        print(f"# settling of seed {worst[0]} at N = {worst[1]} from dcc = {clamp:.4f} V: "
              f"{1e9 * settle:.1f} ns to within {100 * SETTLING_BAND:.1f} %, final {100 * final:.3f} %")
    for index, (clamp, settle, final) in enumerate(settled):
        print(f"settle_{'low' if index == 0 else 'high'}_ns = {1e9 * settle:.1f}")
        print(f"settle_{'low' if index == 0 else 'high'}_final_pct = {100 * final:.3f}")

    targets = [50 + 100 * rows[seed][N_VALUES[0]]["offset"] / corner.vdd for seed in mismatch.SEEDS]
    print(f"drift_max_pct = {measure.worst_max(drifts):.4f}")
    sigma_line("sigma_offset_pct", targets)
    sigma_line("sigma_all_pct", everything)
    print(f"clamp_swing_min_pct = {100 * measure.worst_min(swings):.2f}")
    print(f"clamp_count_errors = {count_errors}")
    print(f"stopped_clk_edges = {edges}")
    print(f"stopped_clk_rail_mv = {1e3 * distance:.3f}")
    print(f"ring_min_pct = {measure.worst_min(ring_all):.3f}")
    print(f"ring_max_pct = {measure.worst_max(ring_all):.3f}")
    print(f"drawn_sigma_mv = {1e3 * duty.spread(bench.drawn.values()):.3f}")
    print(f"sigma_vth_mv = {1e3 * mismatch.SIGMA_VTH:.1f}")
    print(f"seeds = {len(mismatch.SEEDS)}")
    print(f"min_pct = {measure.worst_min(everything):.3f}")
    print(f"max_pct = {measure.worst_max(everything):.3f}")
    print("# simulator CPU by part: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items()))
    print(f"cpu_s = {bench.cpu:.1f}")


if __name__ == "__main__":
    spice.bench(main, "duty")
