#!/usr/bin/env python3
# ------------------------------------------------------------------
# vco.py  settled tuning, gain and band overlap of ring_vco
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import decks, measure, spice  # noqa: E402

BANDS = range(8)
NBIAS_LOW = 0.20
NBIAS_HIGH = 0.50
KV_STEP = 0.010
HOLD_NS = 1.2
SETTLE_NS = 0.2
# Bands 0 and 1 run below 2.3 GHz, where a 1 ns window can hold fewer than
# the two clk periods that the ring current and duty cycle are read over.
SLOW_BANDS = (0, 1)
SLOW_HOLD_NS = 1.5
MAX_STEP = "3p"
MIN_PERIODS = 4
TARGET_HZ = 4.0e9
NODES = ["v(clk)"] + [f"v({phase})" for phase in decks.PHASES]


def steps(vmid):
    """Tuning points, with the pair about vmid for the gain."""
    return [NBIAS_LOW, vmid - KV_STEP, vmid + KV_STEP, NBIAS_HIGH]


# ---------------------------------------------------------------- measure
def window_edges(wave, node, level, edge, start):
    edges = measure.crossings(wave["time"], wave[node], level, edge)
    return edges[edges >= start]


def settled_point(path, vdd, hold_ns, with_current):
    """Frequency, and at vmid the ring current and clk duty cycle, after SETTLE_NS of one level."""
    wave = measure.read_wrdata(path, t_stop=hold_ns * 1e-9)
    start = SETTLE_NS * 1e-9
    level = vdd / 2

    # Every ring node and clk, rising and falling, share one period, so
    # pooling their edge trains still gives several periods at the lowest
    # frequency.
    periods, span = 0, 0.0
    for node in NODES:
        for edge in ("rise", "fall"):
            edges = window_edges(wave, node, level, edge, start)
            if len(edges) >= 2:
                periods += len(edges) - 1
                span += edges[-1] - edges[0]
    if periods < MIN_PERIODS:
        raise measure.MeasureError(f"{path}: {periods} periods after {SETTLE_NS} ns, "
                                   f"at least {MIN_PERIODS} needed")
    frequency = periods / span
    if not with_current:
        return frequency, None, None

    # ring current and duty over whole clk periods
    rises = window_edges(wave, "v(clk)", level, "rise", start)
    falls = window_edges(wave, "v(clk)", level, "fall", start)
    if len(rises) < 2:
        raise measure.MeasureError(f"{path}: fewer than 2 rising clk edges in the window")
    time = wave["time"]
    inside = (time >= rises[0]) & (time <= rises[-1])
    current = -np.trapezoid(wave["i(vring)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    duty = float(np.mean(measure.duty_from_edges(rises, falls[falls > rises[0]])))
    return frequency, current, duty


def tune(corner, band, levels, middle):
    hold = SLOW_HOLD_NS if band in SLOW_BANDS else HOLD_NS
    template = f"tune_{band}_{{level}}.txt"
    outputs = [template.format(level=k) for k in range(len(levels))]
    text = decks.vco_tuning(corner, band, levels, hold, template, MAX_STEP)
    cpu = spice.run_deck(corner.folder, f"tune_{band}", text, outputs, merge=True).cpu_seconds
    points = [settled_point(corner.folder / output, corner.vdd, hold, k in middle)
              for k, output in enumerate(outputs)]
    with open(corner.folder / f"curve_{band}.txt", "w") as handle:
        handle.write("nbias_v frequency_hz\n")
        handle.writelines(f"{level:.5f} {point[0]:.6e}\n" for level, point in zip(levels, points))
    return points, cpu


def main():
    corner = spice.corner_from_env()
    vmid = corner.vdd / 2
    levels = steps(vmid)
    low, below, above, high = range(4)

    bands = {}
    cpu = 0.0
    for band in BANDS:
        points, seconds = tune(corner, band, levels, (below, above))
        cpu += seconds
        frequency = [point[0] for point in points]
        fmid = (frequency[below] + frequency[above]) / 2
        kv = (frequency[above] - frequency[below]) / (2 * KV_STEP)
        bands[band] = {
            "fmin": frequency[low], "fmax": frequency[high], "fmid": fmid, "kv": kv,
            "current": (points[below][1] + points[above][1]) / 2,
            "duty": (points[below][2] + points[above][2]) / 2,
        }
        if not frequency[low] < frequency[below] < frequency[above] < frequency[high]:
            raise measure.MeasureError(f"band {band} does not tune monotonically: "
                                       + ", ".join(f"{f / 1e9:.4f}" for f in frequency) + " GHz")

    # per band
    print(f"# vco bench at {corner.name}, nbias {NBIAS_LOW} to {NBIAS_HIGH} V, vmid {vmid:.4f} V, "
          f"each level from its own operating point, force low")
    print("# band  fmin_GHz  fmid_GHz  fmax_GHz  reach_low_%  reach_high_%  kv_GHz/V  kv/f_1/V  ring_mA  duty_%")
    reaches, gains = [], []
    for band, row in bands.items():
        reach_low = 100 * (1 - row["fmin"] / row["fmid"])
        reach_high = 100 * (row["fmax"] / row["fmid"] - 1)
        gain = row["kv"] / row["fmid"]
        reaches += [reach_low, reach_high]
        gains.append(gain)
        print(f"# {band:4d}  {row['fmin']/1e9:8.3f}  {row['fmid']/1e9:8.3f}  {row['fmax']/1e9:8.3f}"
              f"  {reach_low:11.1f}  {reach_high:12.1f}  {row['kv']/1e9:8.3f}  {gain:8.3f}"
              f"  {row['current']*1e3:7.3f}  {100*row['duty']:6.2f}")
        print(f"band{band}_fmin_ghz = {row['fmin']/1e9:.4f}")
        print(f"band{band}_fmid_ghz = {row['fmid']/1e9:.4f}")
        print(f"band{band}_fmax_ghz = {row['fmax']/1e9:.4f}")
        print(f"band{band}_kv_ghz_per_v = {row['kv']/1e9:.4f}")
        print(f"band{band}_kv_per_f = {gain:.4f}")
        print(f"band{band}_reach_low_pct = {reach_low:.2f}")
        print(f"band{band}_reach_high_pct = {reach_high:.2f}")
        print(f"band{band}_ring_current_ma = {row['current']*1e3:.4f}")
        print(f"band{band}_duty_pct = {100*row['duty']:.2f}")

    # adjacent pairs
    overlaps = []
    for band in list(BANDS)[:-1]:
        lower, upper = bands[band], bands[band + 1]
        overlap = 100 * (lower["fmax"] - upper["fmin"]) / (lower["fmax"] - lower["fmin"])
        overlaps.append(overlap)
        print(f"overlap{band}{band + 1}_pct = {overlap:.2f}")

    # band nearest the 4.0 GHz output
    nearest = min(BANDS, key=lambda band: abs(bands[band]["fmid"] - TARGET_HZ))
    print(f"ring_band = {nearest}")
    print(f"ring_current_ma = {bands[nearest]['current']*1e3:.4f}")

    print(f"fmin_ghz = {measure.worst_min([row['fmin'] for row in bands.values()]) / 1e9:.4f}")
    print(f"fmax_ghz = {measure.worst_max([row['fmax'] for row in bands.values()]) / 1e9:.4f}")
    print(f"overlap_min_pct = {measure.worst_min(overlaps):.2f}")
    print(f"reach_min_pct = {measure.worst_min(reaches):.2f}")
    print(f"kv_per_f_min = {measure.worst_min(gains):.4f}")
    print(f"kv_per_f_max = {measure.worst_max(gains):.4f}")
    print(f"ring_duty_min_pct = {100 * measure.worst_min([row['duty'] for row in bands.values()]):.2f}")
    print(f"ring_duty_max_pct = {100 * measure.worst_max([row['duty'] for row in bands.values()]):.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.bench(main, "vco")
