#!/usr/bin/env python3
# ------------------------------------------------------------------
# switch_post.py  clk_out pulses, timeout and CPU of the switch bench
# ------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import measure  # noqa: E402

START_CASES = [f"handover_4g5_phase{k}" for k in range(8)]
STEADY_CASE = "steady_4g"
REACHED_CASE = "retune_3g_4g5_3g"
TIMEOUT_CASES = ["stopped_pll_high", "stopped_pll_high_cold", "stopped_pll_high_hot"]
CASES = (START_CASES + [STEADY_CASE, "handover_3g_phase1", REACHED_CASE, "reset_pll_high", "reset_pll_low",
                        "reset_sel_high_pll_low", "reset_sel_high_pll_high"] + TIMEOUT_CASES)
# The timer's count and charge are left out of the state. While sel is high
# they hold the rest of the last share, up to 32 mV at ss, and the reference
# refills charge every cycle.
STATE_NODES = [f"v(xsw.{node})" for node in (
    "ref1_master", "ref1_slave", "ref2_master", "ref2_slave", "pll1_master", "pll1_slave", "pll2_master",
    "pll2_slave", "ref_request_b", "pll_request_b", "ref_enable_b", "pll_enable_b", "timeout_b", "clear_b")]
PERIOD_TOLERANCE = 0.05
STATE_TOLERANCE = 0.05
STATE_LEAD = 100e-12
STAT_LINE = re.compile(r"^(\d+) \((.*)\) (\S) (.*)$", re.M)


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


def clear_after_sel(wave, vdd):
    """Times of the first sel fall and of the PLL side's clear after it."""
    time = wave["time"]
    sel_falls = measure.crossings(time, wave["v(sel)"], vdd / 2, "fall")
    if len(sel_falls) == 0:
        raise measure.MeasureError("sel never falls")
    sel_fall = sel_falls[0]

    clears = measure.crossings(time, wave["v(xsw.pll_enable_b)"], vdd / 2, "rise")
    clears = clears[clears > sel_fall]
    if len(clears) == 0:
        raise measure.MeasureError("the PLL side is never cleared after sel falls")
    return sel_fall, clears[0]


def reference_period(wave):
    period = float(wave["ref_period"][0])
    if period <= 0:
        raise measure.MeasureError(f"ref_period is {period}")
    return period


def timeout_cycles(wave, vdd):
    """Shortest and longest delay from sel falling to the PLL side's clear, in reference periods.

    The timer counts reference high phases from the first rise after sel
    falls, so the delay from that rise is the shortest, for sel falling just
    before it, and one period more is the longest, for sel falling just after
    the rise before.
    """
    sel_fall, clear = clear_after_sel(wave, vdd)
    ref_rises = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    after = ref_rises[(ref_rises > sel_fall) & (ref_rises < clear)]
    if len(after) == 0:
        raise measure.MeasureError("no reference rise between the sel fall and the clear")
    shortest = (clear - after[0]) / reference_period(wave)
    return shortest, shortest + 1


def recovery_pulse(wave, vdd):
    """First whole high pulse of clk_out after the PLL side's clear, which must be a reference pulse."""
    _, clear = clear_after_sel(wave, vdd)
    time = wave["time"]
    rises = measure.crossings(time, wave["v(out)"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["v(out)"], vdd / 2, "fall")
    rises = rises[rises > clear]
    if len(rises) == 0 or not np.any(falls > rises[0]):
        raise measure.MeasureError("clk_out carries no whole high pulse after the clear")
    width = falls[falls > rises[0]][0] - rises[0]
    half = reference_period(wave) / 2
    if abs(width - half) > PERIOD_TOLERANCE * half:
        raise measure.MeasureError(f"the first pulse after the clear is {width * 1e12:.1f} ps, "
                                   f"not a reference half period of {half * 1e12:.1f} ps")
    return width


def reached_state(wave, vdd):
    """Switch state 100 ps before the reference fall that hands the reference over to the PLL."""
    time = wave["time"]
    releases = measure.crossings(time, wave["v(xsw.ref_enable_b)"], vdd / 2, "rise")
    if len(releases) == 0:
        raise measure.MeasureError("the reference side is never released")
    ref_falls = measure.crossings(time, wave["v(ref)"], vdd / 2, "fall")
    ref_falls = ref_falls[ref_falls < releases[-1]]
    if len(ref_falls) == 0:
        raise measure.MeasureError("no reference fall before the release")
    moment = ref_falls[-1] - STATE_LEAD
    return {node: float(np.interp(moment, time, wave[node])) for node in STATE_NODES}


def start_state(wave):
    return {node: float(wave[node][0]) for node in STATE_NODES}


def state_difference(reached, start):
    """Largest difference between two switch states, and its node."""
    node = max(STATE_NODES, key=lambda name: abs(reached[name] - start[name]))
    return abs(reached[node] - start[node]), node


# ---------------------------------------------------------------- CPU
def cpu_minutes(log, ticks_per_second=None):
    """User and system CPU of the ngspice process from the last /proc stat line in its log."""
    ticks_per_second = ticks_per_second or os.sysconf("SC_CLK_TCK")
    lines = [match for match in STAT_LINE.finditer(log) if "ngspice" in match[2]]
    if not lines:
        raise measure.MeasureError("run.log holds no /proc stat line of ngspice")
    fields = lines[-1][4].split()
    try:
        user, system = int(fields[10]), int(fields[11])
    except (IndexError, ValueError):
        raise measure.MeasureError(f"unreadable ngspice stat line: {lines[-1][0][:80]}") from None
    return (user + system) / ticks_per_second / 60


def read_log(folder):
    try:
        return (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"no run.log: {error}") from None


# ---------------------------------------------------------------- bench
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = cpu_minutes(read_log(folder))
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

    # starting state of the short handovers
    try:
        reached = reached_state(waves[REACHED_CASE], vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{REACHED_CASE}: {error}") from None
    for case in START_CASES:
        difference, node = state_difference(reached, start_state(waves[case]))
        print(f"# {case:28s} start differs from {REACHED_CASE} by {difference * 1e3:5.1f} mV at most ({node})")
        if difference > STATE_TOLERANCE * vdd:
            raise measure.MeasureError(f"{case} starts {difference * 1e3:.1f} mV away from the state "
                                       f"that {REACHED_CASE} reaches, at {node}")

    # steady PLL pulses at 4.0 GHz
    try:
        high, low = last_pulses(waves[STEADY_CASE], vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{STEADY_CASE}: {error}") from None

    # timeout and recovery, at the corner and at both ends of the temperature range
    timeouts = []
    for case in TIMEOUT_CASES:
        try:
            timeouts.append(timeout_cycles(waves[case], vdd))
            recovery = recovery_pulse(waves[case], vdd)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{case}: {error}") from None
        print(f"# {case:28s} timeout {timeouts[-1][0]:.2f} to {timeouts[-1][1]:.2f} reference cycles, "
              f"first pulse after the clear {recovery * 1e12:7.1f} ps")
    shortest = measure.worst_min([low for low, _ in timeouts])
    longest = measure.worst_max([high for _, high in timeouts])

    print(f"min_pulse_pct = {measure.worst_min(list(shares.values())):.2f}")
    print(f"steady_high_ps = {high * 1e12:.1f}")
    print(f"steady_low_ps = {low * 1e12:.1f}")
    print(f"steady_duty_pct = {100 * high / (high + low):.2f}")
    print(f"timeout_cycles_min = {shortest:.2f}")
    print(f"timeout_cycles_max = {longest:.2f}")
    print(f"bench_cpu_min = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"switch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
