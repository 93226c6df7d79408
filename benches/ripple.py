#!/usr/bin/env python3
# ------------------------------------------------------------------
# ripple.py  oscillator jitter from 50 MHz supply ripple
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import blocks, decks, measure, ripple, spice  # noqa: E402

F_REF = 250e6
N = 16
TARGET_HZ = N * F_REF
BANDS = range(8)
FIRST_BAND = 5
NBIAS_RANGE = (0.20, 0.50)
KV_PRIOR = 1.25                  # Kv/f, 1/V, for the first guess of nbias
NBIAS_POINTS = 3                 # settled points at most, the vmid point among them
MATCH = 0.002                    # of the target, close enough to stop adding points
NUDGE, NUDGES = 0.0005, 2        # V, tries of a settled point

POINT_NS = 1.5
POINT_FROM_NS = 0.5
# 50 steps a cycle at 4 GHz, trap. Settled points and the ripple run
# share the step, so nbias is found at the step it is used with. At ff the
# 5 ps run stopped 14 ns in with a too-small step at vmid, as the tuning
# benches did at ff, so ff takes half the step.
STEP_PS = {"tt": 5, "ss": 5, "ff": 2.5}

RIPPLE_HZ = 50e6
RIPPLE_V = 0.010                 # amplitude, so 20 mV peak to peak
RIPPLE_PERIODS = 2
QUIET_FROM_NS = 1.0              # ring settled from its start
RIPPLE_START_NS = 4.0            # the quiet span before it is the no-ripple case
SUPPLIES = ("ring", "bias", "decoder", "pbias", "buffer")
NETS = ["vmid", "nfix", "pcp", "ncp", "pbias", "clk"] + blocks.PHASES + blocks.ENABLES


# ---------------------------------------------------------------- settled points
def settled_frequencies(corner, band, levels, name):
    """Frequency at each nbias level, each from its own operating point."""
    outputs = [f"{name}_{index}.txt" for index in range(len(levels))]
    levels, cpu = blocks.run_settled(corner, band, levels, POINT_NS, STEP_PS[corner.name], name, NUDGE, NUDGES)

    points = []
    for level, output in zip(levels, outputs):
        wave = measure.read_wrdata(corner.folder / output, t_stop=POINT_NS * 1e-9)
        edges = measure.crossings(wave["time"], wave["v(clk)"], corner.vdd / 2, "rise")
        points.append((level, measure.frequency(edges[edges >= POINT_FROM_NS * 1e-9])))
    return points, cpu


def search_band(corner):
    """The band whose frequency at vmid is nearest the target, as band search keeps it.

    The bands rise in frequency with the code, so the walk stops once the
    target lies between two measured bands.
    """
    vmid = corner.vdd / 2
    fvmid, cpu = {}, 0.0
    band, direction = FIRST_BAND, 0
    while True:
        [(level, frequency)], seconds = settled_frequencies(corner, band, [vmid], f"vmid{band}")
        fvmid[band], cpu = frequency, cpu + seconds
        print(f"# band {band}: {frequency / 1e9:.4f} GHz at {level:.4f} V")
        if direction == 0:
            direction = 1 if frequency < TARGET_HZ else -1
        elif (frequency - TARGET_HZ) * direction >= 0:
            break
        if band + direction not in BANDS:
            break
        band += direction

    order = sorted(fvmid)
    if any(fvmid[low] >= fvmid[high] for low, high in zip(order, order[1:])):
        raise measure.MeasureError("frequency at vmid does not rise with the band: "
                                   + ", ".join(f"{b}: {fvmid[b] / 1e9:.4f} GHz" for b in order))
    chosen = min(fvmid, key=lambda b: abs(fvmid[b] - TARGET_HZ))
    return chosen, fvmid, cpu


def target_nbias(corner, band, fvmid):
    """nbias for the target in band, by secant steps from the vmid point."""
    vmid = corner.vdd / 2
    points = [(vmid, fvmid)]
    guess = vmid + (TARGET_HZ / fvmid - 1) / KV_PRIOR
    cpu = 0.0
    while True:
        [point], seconds = settled_frequencies(corner, band, [guess], f"nbias{len(points)}")
        points.append(point)
        cpu += seconds
        print(f"# band {band}: {point[1] / 1e9:.4f} GHz at {point[0]:.4f} V")
        nearest = sorted(points, key=lambda p: abs(p[1] - TARGET_HZ))[:2]
        (low_v, low_f), (high_v, high_f) = sorted(nearest)
        if not high_f > low_f:
            raise measure.MeasureError(f"band {band}: frequency falls from {low_f / 1e9:.4f} to "
                                       f"{high_f / 1e9:.4f} GHz as nbias rises")
        guess = low_v + (TARGET_HZ - low_f) * (high_v - low_v) / (high_f - low_f)
        if not NBIAS_RANGE[0] <= guess <= NBIAS_RANGE[1]:
            raise measure.MeasureError(f"band {band}: {TARGET_HZ / 1e9:.1f} GHz needs nbias = {guess:.4f} V, "
                                       f"outside {NBIAS_RANGE[0]} to {NBIAS_RANGE[1]} V")
        if abs(point[1] / TARGET_HZ - 1) < MATCH or len(points) == NBIAS_POINTS:
            return guess, points, cpu


# ---------------------------------------------------------------- ripple run
def supply(block, vdd, amplitude, rippled, start_ns):
    if block in rippled and amplitude > 0:
        return f"Vdd_{block} vdd_{block} 0 sin({vdd} {amplitude} {RIPPLE_HZ:.6e} {start_ns}n 0 0)"
    return f"Vdd_{block} vdd_{block} 0 {vdd}"


def ripple_deck(corner, band, nbias, stop_ns, output, amplitude=RIPPLE_V, rippled=SUPPLIES,
                start_ns=RIPPLE_START_NS, step_ps=None):
    """The oscillator with nbias held and the ripple on the supplies of the blocks in rippled."""
    vdd = corner.vdd
    step_ps = step_ps or STEP_PS[corner.name]
    legs = {net: net for net in blocks.LEGS}
    bias = {"vmid": "vmid", "nfix": "nfix", "pcp": "pcp", "ncp": "ncp", "force": "force"} | {
        f"icp{k}": f"icp{k}" for k in range(4)}
    decoder = {f"band{k}": f"band{k}" for k in range(3)} | {net: net for net in blocks.ENABLES}
    pbias = {"nbias": "nbias", "nfix": "nfix", "vmid": "vmid", "pbias": "pbias", "force": "force"} | legs
    sources = "\n".join(supply(block, vdd, amplitude, rippled, start_ns) for block in SUPPLIES)
    levels = blocks.bits("band", band, 3) | blocks.bits("icp", 10, 4) | {"force": 0}
    inputs = "\n".join(f"V{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items())

    # nbias is held against ground, as the loop filter holds it in lock.
    # The band, code and force inputs are ideal DC sources, so the decoder
    # sees the ripple on its supply only. Behind 1 kohm, as in the tuning
    # decks, they are stiff nodes that trap rings on, and the ff run
    # stopped 1 to 3 ns in with a too-small step at band0.
    return f"""{blocks.header(corner, f"Junrail supply ripple, band {band}", ["ring_vco"])}
{sources}
Vnbias nbias 0 {nbias:.6f}
{inputs}
{blocks.instance("bias", "bias", bias, vdd="vdd_bias")}
{blocks.instance("decoder", "band_decoder", decoder, vdd="vdd_decoder")}
{blocks.instance("pbias", "pbias_gen", pbias, vdd="vdd_pbias")}
{blocks.instance("ring", "ring_vco", blocks.oscillator_nets(), vdd="vdd_ring")}
{blocks.buffer_lines(vdd="vdd_buffer")}
Cload clk 0 {{20f*cscale}}
{blocks.wires(NETS)}
{blocks.decoder_nodeset(vdd, band)}
{decks.replica_nodeset()}
{blocks.SHUNT}{blocks.ring_start(vdd)}
.control
{spice.WRDATA}tran {step_ps}p {stop_ns:.3f}n 0 {step_ps}p
wrdata {output} v(clk) v(pbias) v(nfix) v(vmid) v(vdd_ring) v(vdd_pbias)
.endc
.end
"""


def run_ripple(corner, band, nbias, name, amplitude=RIPPLE_V, rippled=SUPPLIES, periods=RIPPLE_PERIODS,
               start_ns=RIPPLE_START_NS, step_ps=None):
    stop_ns = start_ns + periods * 1e9 / RIPPLE_HZ + 0.1
    output = f"{name}.txt"
    text = ripple_deck(corner, band, nbias, stop_ns, output, amplitude, rippled, start_ns, step_ps)
    cpu = spice.run_deck(corner.folder, name, text, [output], merge=True).cpu_seconds
    return measure.read_wrdata(corner.folder / output, t_stop=stop_ns * 1e-9), cpu


def analyse(wave, vdd, start_ns=RIPPLE_START_NS, periods=RIPPLE_PERIODS):
    """Jitter over whole ripple periods from the ripple start, and over the quiet span before it."""
    edges = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    start = start_ns * 1e-9
    stop = start + periods / RIPPLE_HZ
    rippled = ripple.time_interval_error(edges, start, stop, RIPPLE_HZ, origin=start)
    quiet = ripple.time_interval_error(edges, QUIET_FROM_NS * 1e-9, start)

    # bias nets at the ripple frequency, pbias against its own supply
    time = wave["time"]
    nets = {"vdd_ring": wave["v(vdd_ring)"], "pbias_to_vdd": wave["v(vdd_pbias)"] - wave["v(pbias)"],
            "nfix": wave["v(nfix)"], "vmid": wave["v(vmid)"]}
    tones = {net: ripple.tone(time, value, start, stop, RIPPLE_HZ, origin=start) for net, value in nets.items()}
    return rippled, quiet, tones


# ---------------------------------------------------------------- bench
def main():
    corner = spice.corner_from_env()
    band, fvmid, cpu = search_band(corner)
    nbias, points, seconds = target_nbias(corner, band, fvmid[band])
    cpu += seconds

    wave, seconds = run_ripple(corner, band, nbias, "ripple")
    cpu += seconds
    rippled, quiet, tones = analyse(wave, corner.vdd)

    amplitude_mv = RIPPLE_V * 1e3
    print(f"# ripple bench at {corner.name}: {RIPPLE_V * 1e3:g} mV amplitude at {RIPPLE_HZ / 1e6:g} MHz on the "
          f"supplies of {', '.join(SUPPLIES)}, nbias held, trap with a {STEP_PS[corner.name]:g} ps step")
    print(f"# ripple from {RIPPLE_START_NS} ns, error fitted over {RIPPLE_PERIODS} whole ripple periods, "
          f"{len(rippled.times)} rising clk edges; no-ripple case over {QUIET_FROM_NS} to {RIPPLE_START_NS} ns")
    print(f"# frequency {'rises' if rippled.in_phase > 0 else 'falls'} with the supply, "
          f"{rippled.in_phase / 1e6:+.2f} MHz in phase with it")
    for net, (amplitude, phase) in tones.items():
        print(f"# {net} at {RIPPLE_HZ / 1e6:g} MHz: {amplitude * 1e3:.3f} mV, {phase:+.1f} deg")
    print(f"ripple_amplitude_mv = {amplitude_mv:.2f}")
    print(f"band = {band}")
    for candidate in sorted(fvmid):
        print(f"band{candidate}_fvmid_ghz = {fvmid[candidate] / 1e9:.4f}")
    print(f"nbias_v = {nbias:.5f}")
    print(f"nbias_points = {len(points)}")
    print(f"frequency_ghz = {rippled.frequency / 1e9:.4f}")
    print(f"pkpk_jitter_ps = {rippled.pkpk * 1e12:.3f}")
    print(f"rms_jitter_ps = {rippled.rms * 1e12:.3f}")
    print(f"deviation_mhz = {rippled.deviation / 1e6:.3f}")
    print(f"sensitivity_mhz_per_mv = {rippled.deviation / 1e6 / amplitude_mv:.4f}")
    print(f"pkpk_jitter_no_ripple_ps = {quiet.pkpk * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.bench(main, "ripple")
