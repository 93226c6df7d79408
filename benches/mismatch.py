#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch.py  references, detector and range over named seeds
# ------------------------------------------------------------------
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from junrail import decks, duty, measure, mismatch, model, pump, spice, spread  # noqa: E402


def sibling(name):
    """A neighbouring bench, loaded as a module for its measurement functions."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = sibling("model")
vco = sibling("vco")

PUMP_BLOCKS = ("bias", "charge_pump")
PATH_BLOCKS = ("charge_pump", "pfd")
RING_BLOCKS = ("bias", "pbias_gen", "ring_vco")
TOP_BAND, BOTTOM_BAND = 7, 0


class Clock:
    """CPU seconds of the ngspice runs, by step."""

    def __init__(self):
        self.steps = {}

    def add(self, step, seconds):
        self.steps[step] = self.steps.get(step, 0.0) + seconds


def run(corner, clock, step, name, text, outputs, merge=False):
    result = spice.run_deck(corner.folder, name, text, outputs, merge=merge)
    clock.add(step, result.cpu_seconds)
    return result


# ---------------------------------------------------------------- loop
# The oscillator's side of the loop comes from the corner's committed loop
# table, which make tables copies from the model bench (its commit is
# printed). The seed moves only the pump current, which this bench runs.
def loop_figures(scalars, locks, icp):
    """Bandwidth and peaking of every N with the pump current of each N given."""
    dynamics = model.fast_slow(scalars["fast"], scalars["tau"])
    figures = {}
    for n, (_, _, kv) in locks.items():
        parameters = model.LoopParameters(icp=icp[n], r=scalars["r1"], c1=scalars["c1"], c2=scalars["c2"], n=n,
                                          kv=kv, f_ref=loop.F_REF, dynamics=dynamics)
        figures[n] = (model.bandwidth_hz(parameters), model.peaking_db(parameters))
    return figures


# ---------------------------------------------------------------- seeds
def currents(corner, clock, code, levels, seed, start=None):
    """Pump currents at the levels, the fixed leg probe current and the bias levels, nominal for seed None.

    The nominal run lists its node voltages, and every seed starts its
    operating point from them, because at ff seed 101 gmin and source
    stepping both failed from nothing with the bias's units apart.
    """
    name = "currents" if seed is None else f"currents_{seed}"
    listing = "currents_op.txt" if seed is None else None
    text = spread.currents_deck(corner, code, levels, name, start=start, listing=listing)
    if seed is not None:
        text, _ = mismatch.scatter(text, PUMP_BLOCKS, seed)
    run(corner, clock, "currents", name, text, [f"{name}.txt"] + ([listing] if listing else []), merge=seed is None)
    table, probe, held = spread.read_currents(corner.folder / f"{name}.txt", name, len(levels))
    icp = [(table[("up", index)] + table[("dn", index)]) / 2 for index in range(len(levels))]
    if listing:
        held["start"] = duty.read_operating_point(corner.folder / listing, needed=("pcp", "ncp", "nfix"))
    return icp, probe, held


# The detector has no DC state of its own, and with some seeds the
# transient stops at its first point (timestep too small) from one start
# and runs from another. The third start adds the nominal run's initial
# transient solution as a nodeset, without which seed 102 at ff had no
# operating point from any other. Each start must pass the check that the
# last two aligned cycles agree, and a start that fails it (seed 103 at ff
# with the bias of twice the units) is run again from the next. Seed 116
# at ff with the degenerated ramp had no operating point from any start
# (singular matrix at a ramp device's thermal node) and ran with out held
# half a millivolt higher, so every start is tried again there and then
# half a millivolt lower, as the loop bench moves nbias.
STARTS = (
    (True, "gear", False),       # the loop decks' starting values
    (True, "trap", False),       # the same with the trapezoidal rule
    (True, "gear", True),        # the same with the nominal solution as a nodeset
    (False, "gear", False),      # no starting values
)
OUT_SHIFTS = (0.0, 0.0005, -0.0005)     # V, out's level off vmid


def charge(corner, clock, code, levels, seed, nominal=None):
    """Charge, on-times and DN release of one seed, nominal for None, and the run's log."""
    name = "charge" if seed is None else f"charge_{seed}"
    starts = [(shift, *start) for shift in OUT_SHIFTS for start in STARTS if nominal or not start[2]]
    for attempt, (shift, start, method, with_nodes) in enumerate(starts):
        if attempt and shift != starts[attempt - 1][0]:
            print(f"# {name}: out held {1e3 * shift:+.1f} mV off vmid from here on")
        text = spread.charge_deck(corner, code, levels, name, start=start, method=method,
                                  nodes=nominal if with_nodes else None, out_shift=shift)
        if seed is not None:
            text, _ = mismatch.scatter(text, PATH_BLOCKS, seed)
        else:
            text, _ = mismatch.merged_units(text, corner.folder)
        try:
            result = run(corner, clock, "detector and pump", name, text, [f"{name}.txt"])
            return spread.read_charge(corner.folder / f"{name}.txt", corner.vdd), result.log
        except (spice.SpiceError, measure.MeasureError) as error:
            if attempt == len(starts) - 1:
                raise
            why = "no transient" if isinstance(error, spice.SpiceError) else "cycles not regular"
            print(f"# {name}: {why} from start {attempt + 1} of {len(starts)}, run again from the next")


def band_edge(corner, clock, band, level, inward, seed):
    """Settled frequency of one band at one nbias level with every device of the ring path offset.

    The ring's operating point now and then fails at one level while a
    level half a millivolt away converges, as in the model bench. The
    level then moves inward, into the tuning range, which can only make
    the figure worse.
    """
    name = f"edge_{band}_{seed}"
    hold = vco.SLOW_HOLD_NS if band in vco.SLOW_BANDS else vco.HOLD_NS
    for attempt in range(loop.NUDGES + 1):
        text = decks.vco_tuning(corner, band, [level], hold, f"{name}_{{level}}.txt", vco.MAX_STEP)
        text, _ = mismatch.scatter(text, RING_BLOCKS, seed)
        try:
            run(corner, clock, "band edges", name, text, [f"{name}_0.txt"])
            break
        except spice.SpiceError:
            if attempt == loop.NUDGES:
                raise
            level += inward * loop.NUDGE
            print(f"# band {band}, seed {seed}: operating point failed, nbias moved to {level:.4f} V")
    frequency, _, _ = vco.settled_point(corner.folder / f"{name}_0.txt", corner.vdd, hold, False)
    return frequency


# ---------------------------------------------------------------- main
def main():
    corner = spice.corner_from_env()
    os.chdir(corner.folder)
    clock = Clock()
    vmid = corner.vdd / 2
    code = pump.lock_code()
    print(f"# mismatch bench at {corner.name}: {len(mismatch.SEEDS)} seeds, {1e3 * mismatch.SIGMA_VTH:.0f} mV "
          f"sigma on every device of {', '.join(sorted(set(PUMP_BLOCKS + PATH_BLOCKS + RING_BLOCKS)))}; "
          f"pump code {code}")

    # nominal
    table = HERE.parent / "tb" / "tables" / f"{corner.name}.txt"
    scalars, points, source = spread.read_table(table)
    locks = spread.table_locks(scalars, points, {n: n * loop.F_REF for n in loop.N_VALUES})
    print(f"# lock points from the loop table of {corner.name}, model bench at commit {source}: "
          + ", ".join(f"N = {n} band {band} nbias {nbias:.4f} V Kv {kv / 1e9:.3f} GHz/V"
                      for n, (band, nbias, kv) in locks.items()))
    # Each seed runs at vmid alone, to keep the bench within its CPU, and
    # its current at each lock nbias is the nominal one scaled by its
    # ratio at vmid.
    levels = [vmid] + [nbias for _, nbias, _ in locks.values()]
    nominal_icp, nominal_fixed, held_levels = currents(corner, clock, code, levels, None)
    (nominal_charge, on_up, on_dn, released), log = charge(corner, clock, code, held_levels, None)
    solution = {node: value for node, value in duty.initial_solution(log, prefixes=("",)).items() if "#" not in node}
    if not released:
        raise measure.MeasureError("nominal devices: DN not released after the early feedback pulse")
    print(f"icp_nominal_ua = {1e6 * nominal_icp[0]:.4f}")
    print(f"fixed_nominal_ua = {1e6 * nominal_fixed:.4f}")
    print(f"charge_nominal_ps = {1e12 * nominal_charge / nominal_icp[0]:+.4f}")
    print(f"on_time_nominal_ps = {1e12 * on_up:.3f} {1e12 * on_dn:.3f}")

    # seeds
    icp, icp_at, fixed, errors, widths, held = {}, {}, {}, {}, [], []
    print("# seed   Icp_%   fixed_%   charge_ps   on_up_ps   on_dn_ps   DN released")
    for seed in mismatch.SEEDS:
        seed_icp, fixed[seed], seed_levels = currents(corner, clock, code, [vmid], seed, start=held_levels["start"])
        icp[seed] = seed_icp[0]
        icp_at[seed] = {n: current * icp[seed] / nominal_icp[0] for n, current in zip(locks, nominal_icp[1:])}
        (seed_charge, up, dn, released), _ = charge(corner, clock, code, seed_levels, seed, nominal=solution)
        errors[seed] = seed_charge / nominal_icp[0]
        widths += [up, dn]
        if not released:
            held.append(seed)
        print(f"# {seed}  {100 * (icp[seed] / nominal_icp[0] - 1):+7.2f}  {100 * (fixed[seed] / nominal_fixed - 1):+7.2f}"
              f"  {1e12 * errors[seed]:+9.3f}  {1e12 * up:9.2f}  {1e12 * dn:9.2f}   {'yes' if released else 'NO'}")

    icp_worst = max(icp, key=lambda seed: abs(icp[seed] / nominal_icp[0] - 1))
    fixed_worst = max(fixed, key=lambda seed: abs(fixed[seed] / nominal_fixed - 1))
    charge_worst = max(errors, key=lambda seed: abs(errors[seed]))
    print(f"icp_sigma_pct = {100 * spread.sigma(icp.values(), nominal_icp[0]):.3f}")
    print(f"icp_worst_pct = {100 * abs(icp[icp_worst] / nominal_icp[0] - 1):.3f}")
    print(f"icp_worst_seed = {icp_worst}")
    print(f"fixed_sigma_pct = {100 * spread.sigma(fixed.values(), nominal_fixed):.3f}")
    print(f"fixed_worst_pct = {100 * abs(fixed[fixed_worst] / nominal_fixed - 1):.3f}")
    print(f"fixed_worst_seed = {fixed_worst}")
    print(f"on_time_min_ps = {1e12 * min(widths):.3f}")
    print(f"on_time_max_ps = {1e12 * max(widths):.3f}")
    print(f"dn_held_seeds = {len(held)}")
    if held:
        print(f"# DN held after the early feedback pulse at seeds {' '.join(map(str, held))}")
    print(f"charge_sigma_ps = {1e12 * np.std(list(errors.values()), ddof=1):.3f}")
    print(f"charge_worst_ps = {1e12 * abs(errors[charge_worst]):.3f}")
    print(f"charge_worst_seed = {charge_worst}")

    # band edges at the fixed current's extreme seeds
    low_fixed, high_fixed = spread.extremes(fixed)
    fmax = band_edge(corner, clock, TOP_BAND, vco.NBIAS_HIGH, -1, low_fixed)
    fmin = band_edge(corner, clock, BOTTOM_BAND, vco.NBIAS_LOW, +1, high_fixed)
    print(f"# band {TOP_BAND} at {vco.NBIAS_HIGH} V with seed {low_fixed} (lowest fixed current), "
          f"band {BOTTOM_BAND} at {vco.NBIAS_LOW} V with seed {high_fixed} (highest)")
    print(f"fmax_low_fixed_ghz = {fmax / 1e9:.4f}")
    print(f"fmin_high_fixed_ghz = {fmin / 1e9:.4f}")

    # loop at the pump current's extreme seeds
    bandwidths, peakings = [], []
    for seed in spread.extremes(icp):
        figures = loop_figures(scalars, locks, icp_at[seed])
        for n, (bandwidth, peaking) in figures.items():
            print(f"# seed {seed}, N = {n}: Icp {1e6 * icp_at[seed][n]:.3f} uA, bandwidth {bandwidth / 1e6:.3f} MHz, "
                  f"peaking {peaking:.3f} dB")
            bandwidths.append(bandwidth)
            peakings.append(peaking)
    print(f"bw_min_mhz = {min(bandwidths) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(bandwidths) / 1e6:.4f}")
    print(f"peaking_max_db = {max(peakings):.4f}")

    print(f"sigma_vth_mv = {1e3 * mismatch.SIGMA_VTH:.1f}")
    print(f"seeds = {len(mismatch.SEEDS)}")
    for step, seconds in clock.steps.items():
        print(f"# cpu {step}: {seconds:.1f} s")
    print(f"cpu_s = {sum(clock.steps.values()):.1f}")


if __name__ == "__main__":
    spice.bench(main, "mismatch")
