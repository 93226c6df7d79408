#!/usr/bin/env python3
# ------------------------------------------------------------------
# switch_post.py  clk_out pulses and timeout of the switch bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import measure  # noqa: E402

STEADY_CASES = [f"handover_4g_phase{k}" for k in (0, 2, 4, 6)]
CASES = ([f"handover_4g5_phase{k}" for k in range(8)] + STEADY_CASES
         + [f"handover_3g_phase{k}" for k in (1, 3, 5, 7)]
         + ["retune_3g_4g5_3g", "reset_pll_high", "reset_pll_low", "reset_sel_high_pll_low",
            "reset_sel_high_pll_high", "stopped_pll_high"])
TIMEOUT_CASE = "stopped_pll_high"
PERIOD_TOLERANCE = 0.05


# ---------------------------------------------------------------- measurements
def narrowest(wave, vdd):
    """Narrowest high or low pulse of clk_out as a share of the faster period."""
    highs, lows = measure.pulse_widths(wave["time"], wave["v(out)"], vdd / 2)
    period = float(wave["fast_period"][0])
    if period <= 0:
        raise measure.MeasureError(f"fast_period is {period}")
    return measure.worst_min(list(highs) + list(lows)) / period


def last_pulses(wave, vdd):
    """Last complete high and low pulse of clk_out, which must carry the PLL clock."""
    highs, lows = measure.pulse_widths(wave["time"], wave["v(out)"], vdd / 2)
    if len(highs) == 0 or len(lows) == 0:
        raise measure.MeasureError("clk_out has no complete high and low pulse")
    high, low = float(highs[-1]), float(lows[-1])
    period = float(wave["fast_period"][0])
    if abs(high + low - period) > PERIOD_TOLERANCE * period:
        raise measure.MeasureError(f"last period of clk_out is {(high + low) * 1e12:.1f} ps, "
                                   f"not the PLL's {period * 1e12:.1f} ps")
    return high, low


def timeout_cycles(wave, vdd):
    """Shortest and longest delay from sel falling to the PLL side's clear, in reference periods.

    The timer counts reference high phases from the first rise after sel
    falls, so the delay from that rise is the shortest, for sel falling just
    before it, and one period more is the longest, for sel falling just after
    the rise before.
    """
    time = wave["time"]
    sel_falls = measure.crossings(time, wave["v(sel)"], vdd / 2, "fall")
    if len(sel_falls) == 0:
        raise measure.MeasureError("sel never falls")
    sel_fall = sel_falls[0]

    clears = measure.crossings(time, wave["v(xsw.pll_enable_b)"], vdd / 2, "rise")
    clears = clears[clears > sel_fall]
    if len(clears) == 0:
        raise measure.MeasureError("the PLL side is never cleared after sel falls")
    clear = clears[0]

    ref_rises = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    after = ref_rises[(ref_rises > sel_fall) & (ref_rises < clear)]
    if len(after) == 0:
        raise measure.MeasureError("no reference rise between the sel fall and the clear")
    period = float(wave["ref_period"][0])
    if period <= 0:
        raise measure.MeasureError(f"ref_period is {period}")
    shortest = (clear - after[0]) / period
    return shortest, shortest + 1


# ---------------------------------------------------------------- bench
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = {case: measure.read_wrdata(folder / f"{case}.txt") for case in CASES}

    # narrowest pulse
    shares = {}
    for case, wave in waves.items():
        try:
            shares[case] = 100 * narrowest(wave, vdd)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{case}: {error}") from None
        print(f"# {case:28s} narrowest pulse {shares[case]:6.2f} % of the faster period")
    worst = min(shares, key=shares.get)
    print(f"# narrowest pulse in {worst}")

    # steady PLL pulses at 4.0 GHz
    pulses = []
    for case in STEADY_CASES:
        try:
            pulses.append(last_pulses(waves[case], vdd))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{case}: {error}") from None
    high, low = np.mean(pulses, axis=0)

    # timeout
    try:
        shortest, longest = timeout_cycles(waves[TIMEOUT_CASE], vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{TIMEOUT_CASE}: {error}") from None

    print(f"min_pulse_pct = {measure.worst_min(list(shares.values())):.2f}")
    print(f"steady_high_ps = {high * 1e12:.1f}")
    print(f"steady_low_ps = {low * 1e12:.1f}")
    print(f"steady_duty_pct = {100 * high / (high + low):.2f}")
    print(f"timeout_cycles_min = {shortest:.2f}")
    print(f"timeout_cycles_max = {longest:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"switch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
