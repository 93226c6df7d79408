#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py  closed transistor loop from preset codes, N = 16
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import decks, measure, spice  # noqa: E402

# ---------------------------------------------------------------- presets
# Preset band at each corner and the N = 16 row of the pump code table.
# Band 4 holds 4.0 GHz at tt (2.87 to 4.25 GHz) and band 5 at ss (3.08 to
# 4.08 GHz) in the vco bench. Band 3 at ff tops out at 3.98 GHz, which the
# pending list records.
BAND = {"tt": 4, "ss": 5, "ff": 3}
ICP_CODE = 10
DIV_SEL = 2
N_DIV = 16
F_REF = 250e6
F_TARGET = N_DIV * F_REF
PHASE_STEP = 100e-12

GAIN_HOLD_NS = 1.6
PROBE_NS = 2.0
PRERUN_NS = 12.0
PRERUNS = 4
PRERUN_REF_NS = 1.0
FREQUENCY_TOLERANCE = 3e-4
RUN_NS = 200.0
WHOLE_LIMIT_MIN = 20.0
POWER_CYCLES = 10


def inputs(band, park):
    levels = decks.bits("band", band, 3) | decks.bits("icp", ICP_CODE, 4) | decks.bits("div_sel", DIV_SEL, 2)
    return levels | {"force": 0, "park": park, "sel": 1, "rst_n": 1}


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def between(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# ---------------------------------------------------------------- steps
def oscillator_gain(corner, band):
    """Kv at vmid and the nbias that gives the target, from the oscillator alone."""
    vmid = corner.vdd / 2
    levels = [vmid - 0.01, vmid + 0.01]
    text = decks.vco_tuning(corner, band, levels, GAIN_HOLD_NS, "gain.txt")
    spice.run_deck(corner.folder, "gain", text, ["gain.txt"])
    wave = measure.read_wrdata(corner.folder / "gain.txt", t_stop=2 * GAIN_HOLD_NS * 1e-9)
    clock = edges(wave, "v(clk)", vmid)
    hold = GAIN_HOLD_NS * 1e-9
    below = measure.frequency(between(clock, 0.6e-9, hold - 0.05e-9))
    above = measure.frequency(between(clock, hold + 0.6e-9, 2 * hold - 0.05e-9))
    kv = (above - below) / 0.02
    if kv <= 0:
        raise measure.MeasureError(f"oscillator gain of {kv:.3g} Hz/V is not positive")
    return kv, (below + above) / 2


def run_pll(corner, name, band, park, nbias, stop_ns, ref_delay_ns=None):
    output = f"{name}.txt"
    text = decks.pll(corner, f"Junrail loop bench, {name}", inputs(band, park), nbias, stop_ns,
                     ref_delay_ns, output)
    result = spice.run_deck(corner.folder, name, text, [output])
    return result, measure.read_wrdata(corner.folder / output, t_stop=stop_ns * 1e-9)


def main():
    corner = spice.corner_from_env()
    vmid = corner.vdd / 2
    band = BAND[corner.name]
    print(f"# loop bench at {corner.name}: band {band}, pump code {ICP_CODE}, N = {N_DIV}")

    kv, fmid = oscillator_gain(corner, band)
    nbias = vmid + (F_TARGET - fmid) / kv
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"fvmid_ghz = {fmid / 1e9:.4f}")

    # probe
    probe, _ = run_pll(corner, "probe", band, 1, nbias, PROBE_NS)
    rate = probe.cpu_seconds / PROBE_NS
    projected = rate * (RUN_NS + PRERUN_NS) / 60
    print(f"probe_s_per_ns = {rate:.2f}")
    print(f"projected_min = {projected:.1f}")
    if corner.name != "tt" and projected > WHOLE_LIMIT_MIN:
        print(f"# form: two-run form needed at {projected:.0f} min projected, and it is not built")
        raise spice.SpiceError("the two-run form is not built, so this corner has no loop figures")
    print("# form: whole transistor loop")

    # open loop at the start nbias, until the frequency is within tolerance
    for attempt in range(PRERUNS):
        _, wave = run_pll(corner, f"prerun{attempt}", band, 1, nbias, PRERUN_NS, PRERUN_REF_NS)
        clock = between(edges(wave, "v(xpll.vco_clk)", vmid), 2e-9, PRERUN_NS * 1e-9)
        frequency = measure.frequency(clock)
        print(f"prerun{attempt}_nbias_v = {nbias:.5f}")
        print(f"prerun{attempt}_fvco_ghz = {frequency / 1e9:.5f}")
        if abs(frequency / F_TARGET - 1) < FREQUENCY_TOLERANCE:
            break
        if attempt:
            kv = (frequency - last_frequency) / (nbias - last_nbias)
        last_nbias, last_frequency = nbias, frequency
        nbias += (F_TARGET - frequency) / kv
    else:
        raise measure.MeasureError(f"the open loop is still at {frequency / 1e9:.4f} GHz after {PRERUNS} runs")
    feedback = edges(wave, "v(xpll.fb)", vmid)
    if len(feedback) < 2:
        raise measure.MeasureError(f"the divider gave {len(feedback)} edges in {PRERUN_NS} ns open loop")
    first = feedback[0] if feedback[0] > 0.3e-9 else feedback[1]

    # reference buffer delay, from the source's mid-swing to the PFD input
    reference = edges(wave, "v(xpll.ref)", vmid)
    source = PRERUN_REF_NS * 1e-9 + 10e-12
    delay = reference[reference > source][0] - source
    print(f"ref_buffer_delay_ps = {delay * 1e12:.2f}")

    # closed loop, reference leading the feedback by the step
    run, wave = run_pll(corner, "loop", band, 0, nbias, RUN_NS, (first - PHASE_STEP - delay) * 1e9)
    print(f"run_cpu_min = {run.cpu_seconds / 60:.1f}")
    reference = edges(wave, "v(xpll.ref)", vmid)
    feedback = edges(wave, "v(xpll.fb)", vmid)
    times, errors = measure.phase_errors(reference, feedback)
    print(f"step_ps = {errors[0] * 1e12:.2f}")
    print("# cycle   t_ns     error_ps")
    for index, (time, error) in enumerate(zip(times, errors)):
        print(f"# {index:5d}  {time * 1e9:7.2f}  {error * 1e12:8.2f}")

    result = measure.lock_decision(reference, feedback)
    print(f"# lock decision: {result.reason}")
    print(f"locked = {1 if result.locked else 0}")
    if not result.locked:
        return
    print(f"spe_abs_ps = {result.spe_abs_ps:.2f}")
    power = measure.average_power(wave["time"], wave["i(vdd)"], corner.vdd,
                                  reference[-1 - POWER_CYCLES], reference[-1])
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    spice.bench(main, "loop")
