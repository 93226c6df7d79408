#!/usr/bin/env python3
# ------------------------------------------------------------------
# pump.py  charge pump headroom and mismatch over named seeds
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import measure, mismatch, pump, spice  # noqa: E402

BLOCKS = ("charge_pump", "bias", "pfd")
LEVELS = ("low", "vmid", "high")


def run(corner, name, text, outputs):
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    return spice.run_deck(corner.folder, name, text, outputs).cpu_seconds


# ---------------------------------------------------------------- nominal
def nominal(corner):
    codes = list(pump.CODES)
    cpu = run(corner, "sweep", pump.sweep_deck(corner, codes, "sweep"), pump.sweep_outputs(codes, "sweep"))
    worst = {}
    for code in codes:
        for state in pump.STATES:
            nbias, current = pump.read_sweep(corner.folder / f"sweep_{code}_{state}.txt", corner.vdd, state)
            worst[f"code {code} {state}"] = pump.headroom(nbias, current, corner.vdd / 2)
    name, value = pump.worst(worst)
    print(f"# worst headroom: {name}")
    print(f"headroom_pct = {100 * value:.3f}")

    code = pump.lock_code()
    cpu += run(corner, "points", pump.point_deck(corner, code, "points"), ["points.txt"])
    currents = pump.read_points(corner.folder / "points.txt", "points", corner.vdd)
    for state in pump.STATES:
        for level in LEVELS:
            print(f"i_{state}_{level}_ua = {1e6 * currents[(state, level)]:.4f}")
    share = pump.mismatch(currents[("up", "vmid")], currents[("dn", "vmid")])
    print(f"up_dn_vmid_pct = {100 * abs(share):.3f}")
    return cpu


# ---------------------------------------------------------------- seeds
def seed_run(corner, seed, code):
    """Up-down share at the three levels, on-times and phase error of one seed."""
    points, _ = mismatch.scatter(pump.point_deck(corner, code, "seed"), BLOCKS[:2], seed)
    cpu = run(corner, "seed", points, ["seed.txt"])
    currents = pump.read_points(corner.folder / "seed.txt", "seed", corner.vdd)
    shares = [pump.mismatch(currents[("up", level)], currents[("dn", level)]) for level in LEVELS]

    # The PFD has no DC solution, so its deck runs apart from the points,
    # with the same instance names and so the same offsets.
    detector, _ = mismatch.scatter(pump.on_time_deck(corner, "pfd"), BLOCKS, seed)
    cpu += run(corner, "pfd", detector, ["pfd.txt"])
    widths = pump.on_times(corner.folder / "pfd.txt", corner.vdd)
    error = pump.static_phase_error(np.mean(widths), currents[("up", "vmid")], currents[("dn", "vmid")])
    print(f"# seed {seed}: up-down {100 * shares[0]:+.2f} {100 * shares[1]:+.2f} {100 * shares[2]:+.2f} % "
          f"at nbias low, vmid, high, on-time {1e12 * widths[0]:.2f} / {1e12 * widths[1]:.2f} ps, "
          f"phase error {1e12 * error:+.2f} ps")
    return shares, widths, error, cpu


def seeds(corner):
    code = pump.lock_code()
    shares, widths, errors, cpu = {}, [], {}, 0.0
    for seed in mismatch.SEEDS:
        shares[seed], seed_widths, errors[seed], seconds = seed_run(corner, seed, code)
        widths.extend(seed_widths)
        cpu += seconds

    at_vmid = np.array([share[1] for share in shares.values()])
    every = {(seed, level): share[k] for seed, share in shares.items() for k, level in enumerate(LEVELS)}
    worst_seed, worst_error = pump.worst(errors)
    print(f"mismatch_sigma_pct = {100 * np.std(at_vmid, ddof=1):.3f}")
    print(f"mismatch_worst_pct = {100 * abs(pump.worst(every)[1]):.3f}")
    print(f"on_time_min_ps = {1e12 * min(widths):.3f}")
    print(f"on_time_max_ps = {1e12 * max(widths):.3f}")
    print(f"spe_sigma_ps = {1e12 * np.std(list(errors.values()), ddof=1):.3f}")
    print(f"spe_worst_ps = {1e12 * abs(worst_error):.3f}")
    print(f"# worst seed {worst_seed}: phase error {1e12 * worst_error:+.2f} ps")
    print(f"worst_seed = {worst_seed}")
    print(f"sigma_vth_mv = {1e3 * mismatch.SIGMA_VTH:.1f}")
    print(f"seeds = {len(mismatch.SEEDS)}")
    return cpu


def main():
    corner = spice.corner_from_env()
    os.chdir(corner.folder)
    cpu = nominal(corner)
    cpu += seeds(corner)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.bench(main, "pump")
