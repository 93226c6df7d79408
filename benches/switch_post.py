#!/usr/bin/env python3
# ------------------------------------------------------------------
# switch_post.py  narrowest clk_out pulse of the switch bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import measure  # noqa: E402

CASES = ([f"handover_4g_phase{k}" for k in range(8)] + [f"handover_3g_phase{k}" for k in range(8)]
         + ["reset_pll_high", "reset_pll_low", "reset_sel_high_pll_low", "reset_sel_high_pll_high",
            "stopped_pll_high"])


def narrowest(path, vdd):
    wave = measure.read_wrdata(path)
    highs, lows = measure.pulse_widths(wave["time"], wave["v(out)"], vdd / 2)
    period = float(wave["fast_period"][0])
    if period <= 0:
        raise measure.MeasureError(f"{path}: fast_period is {period}")
    return measure.worst_min(list(highs) + list(lows)) / period


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    shares = {}
    for case in CASES:
        shares[case] = 100 * narrowest(folder / f"{case}.txt", vdd)
        print(f"# {case:28s} narrowest pulse {shares[case]:6.2f} % of the faster period")
    print(f"min_pulse_pct = {measure.worst_min(list(shares.values())):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"switch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
