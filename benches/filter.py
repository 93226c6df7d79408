#!/usr/bin/env python3
# ------------------------------------------------------------------
# filter.py  loop filter as netlisted, in the loop model
# ------------------------------------------------------------------
import importlib.util
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from junrail import model, pump, spice, spread  # noqa: E402


def model_bench():
    """The model bench as a module, for its filter fit and loop constants."""
    spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- loop
# Kv, the pump current at the lock code and the replica dynamics come from
# the corner's committed loop table, so the bench judges the filter alone
# in a few seconds. The model bench measures all of them again.
def loop_figures(table, r, c1, c2, n_values, f_ref):
    """Bandwidth and peaking of every N, with the filter given."""
    scalars, points, _ = spread.read_table(table)
    up, dn = spread.table_icp(table, pump.lock_code())
    locks = spread.table_locks(scalars, points, {n: n * f_ref for n in n_values})
    dynamics = model.fast_slow(scalars["fast"], scalars["tau"])
    figures = {}
    for n, (band, nbias, kv) in locks.items():
        parameters = model.LoopParameters(icp=(up + dn) / 2, r=r, c1=c1, c2=c2, n=n, kv=kv, f_ref=f_ref,
                                          dynamics=dynamics)
        figures[n] = (band, nbias, kv, model.bandwidth_hz(parameters), model.peaking_db(parameters))
    return figures


# ---------------------------------------------------------------- main
def main():
    corner = spice.corner_from_env()
    os.chdir(corner.folder)
    bench = model_bench()

    r, c1, c2 = bench.filter_values(corner)
    print(f"filter_r1_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"filter_zero_khz = {1e-3 / (2 * 3.141592653589793 * r * c1):.2f}")

    table = HERE.parent / "tb" / "tables" / f"{corner.name}.txt"
    _, _, source = spread.read_table(table)
    print(f"# Kv, pump code {pump.lock_code()} and replica dynamics from the loop table of {corner.name}, "
          f"model bench at commit {source}")
    figures = loop_figures(table, r, c1, c2, bench.N_VALUES, bench.F_REF)
    for n, (band, nbias, kv, bandwidth, peaking) in figures.items():
        print(f"# N = {n}: band {band}, nbias {nbias:.4f} V, Kv {kv / 1e9:.3f} GHz/V, "
              f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    print(f"bw_min_mhz = {min(figure[3] for figure in figures.values()) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(figure[3] for figure in figures.values()) / 1e6:.4f}")
    print(f"peaking_max_db = {max(figure[4] for figure in figures.values()):.4f}")


if __name__ == "__main__":
    spice.bench(main, "filter")
