#!/usr/bin/env python3
# ------------------------------------------------------------------
# vco.py  tuning curves, gain and band overlap of ring_vco
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import decks, measure, spice  # noqa: E402

BANDS = range(8)
NBIAS_LOW = 0.20
NBIAS_HIGH = 0.50
KV_STEP = 0.010
HOLD_NS = 3.0
SETTLE_NS = 1.0


def steps(vmid):
    """Tuning points, with the pair about vmid for the gain."""
    return [NBIAS_LOW, 0.275, vmid - KV_STEP, vmid + KV_STEP, 0.425, NBIAS_HIGH]


# ---------------------------------------------------------------- measure
def window_frequency(wave, index, level):
    start = (index * HOLD_NS + SETTLE_NS) * 1e-9
    stop = (index + 1) * HOLD_NS * 1e-9 - 0.05e-9
    edges = measure.crossings(wave["time"], wave["v(clk)"], level, "rise")
    return measure.frequency(edges[(edges >= start) & (edges <= stop)])


def tune(corner, band, levels):
    output = f"tune_{band}.txt"
    text = decks.vco_tuning(corner, band, levels, HOLD_NS, output)
    cpu = spice.run_deck(corner.folder, f"tune_{band}", text, [output]).cpu_seconds
    wave = measure.read_wrdata(corner.folder / output, t_stop=len(levels) * HOLD_NS * 1e-9)
    curve = [window_frequency(wave, k, corner.vdd / 2) for k in range(len(levels))]
    with open(corner.folder / f"curve_{band}.txt", "w") as handle:
        handle.write("nbias_v frequency_hz\n")
        handle.writelines(f"{level:.5f} {frequency:.6e}\n" for level, frequency in zip(levels, curve))
    return curve, cpu


def main():
    corner = spice.corner_from_env()
    vmid = corner.vdd / 2
    levels = steps(vmid)
    below, above = levels.index(vmid - KV_STEP), levels.index(vmid + KV_STEP)

    bands = {}
    cpu = 0.0
    for band in BANDS:
        curve, seconds = tune(corner, band, levels)
        cpu += seconds
        bands[band] = {
            "fmin": min(curve), "fmax": max(curve),
            "fmid": (curve[below] + curve[above]) / 2,
            "kv": (curve[above] - curve[below]) / (2 * KV_STEP),
        }

    # per band
    print(f"# vco bench at {corner.name}, nbias {NBIAS_LOW} to {NBIAS_HIGH} V, vmid {vmid:.4f} V")
    print("# band  fmin_GHz  fmid_GHz  fmax_GHz  reach_low_%  reach_high_%  kv_GHz/V  kv/f_1/V")
    for band, row in bands.items():
        reach_low = 100 * (1 - row["fmin"] / row["fmid"])
        reach_high = 100 * (row["fmax"] / row["fmid"] - 1)
        print(f"# {band:4d}  {row['fmin']/1e9:8.3f}  {row['fmid']/1e9:8.3f}  {row['fmax']/1e9:8.3f}"
              f"  {reach_low:11.1f}  {reach_high:12.1f}  {row['kv']/1e9:8.3f}  {row['kv']/row['fmid']:8.3f}")
        print(f"band{band}_fmin_ghz = {row['fmin']/1e9:.4f}")
        print(f"band{band}_fmid_ghz = {row['fmid']/1e9:.4f}")
        print(f"band{band}_fmax_ghz = {row['fmax']/1e9:.4f}")
        print(f"band{band}_kv_ghz_per_v = {row['kv']/1e9:.4f}")
        print(f"band{band}_reach_low_pct = {reach_low:.2f}")
        print(f"band{band}_reach_high_pct = {reach_high:.2f}")

    # adjacent pairs
    overlaps = []
    for band in list(BANDS)[:-1]:
        lower, upper = bands[band], bands[band + 1]
        overlap = 100 * (lower["fmax"] - upper["fmin"]) / (lower["fmax"] - lower["fmin"])
        overlaps.append(overlap)
        print(f"overlap{band}{band + 1}_pct = {overlap:.2f}")

    print(f"fmin_ghz = {measure.worst_min([row['fmin'] for row in bands.values()]) / 1e9:.4f}")
    print(f"fmax_ghz = {measure.worst_max([row['fmax'] for row in bands.values()]) / 1e9:.4f}")
    print(f"overlap_min_pct = {measure.worst_min(overlaps):.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.bench(main, "vco")
