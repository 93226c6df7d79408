#!/usr/bin/env python3
# ------------------------------------------------------------------
# duty.py  output duty cycle of ring_vco and out_buffer under mismatch
# ------------------------------------------------------------------
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import duty, measure, mismatch, spice  # noqa: E402

F_REF = 250e6
N_VALUES = (12, 16, 18)
SHARE_N = 16
SHARE_SEEDS = mismatch.SEEDS[:8]
BANDS = range(8)
TOP_BANDS = (6, 7)
NBIAS_RANGE = (0.20, 0.50)
KV_PRIOR = 1.45                  # Kv/f, 1/V, first guess of the nbias for a target
FREQUENCY_TOLERANCE = 1e-3       # of the target, nominal
SECANT_STEPS = 4
NUDGE, NUDGES = 0.0005, 2        # V, retries of a seed's held runs
STEP_PS = 2
SETTLE_NS = 0.2
# One whole clk period from the first rise after SETTLE_NS, with room for
# a seed that runs a few percent slow.
STOP_PERIODS = 2.3
# Bands 0 to 2 run near 1.8 to 2.2 GHz at ss, where 0.6 ns after the
# settling time holds too few edges for a frequency.
SEARCH_STOP_NS = {0: 1.4, 1: 1.4, 2: 1.2}
SEARCH_STOP_DEFAULT_NS = 0.8
RING = ["ring_vco"]
REPLICA = ["pbias_gen"]
BUFFER = ["out_buffer"]


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = 0.0
        self.level = corner.vdd / 2
        self.drawn = {}

    def run(self, name, text, outputs):
        result = spice.run_deck(self.corner.folder, name, text, outputs)
        self.cpu += result.cpu_seconds
        return result.log

    # ------------------------------------------------------------ bias
    def bias(self, name, band, nbias, start=None, seed=None):
        """Operating point of bias and pbias_gen, pbias_gen offset by seed when given."""
        listing = f"{name}_op.txt"
        text = duty.bias_deck(self.corner, band, nbias, listing, start)
        if seed is not None:
            text, drawn = mismatch.scatter(text, REPLICA, seed)
            self.drawn |= {(seed, path): value for path, value in drawn.items()}
        self.run(name, text, [listing])
        return duty.read_operating_point(self.corner.folder / listing)

    # ------------------------------------------------------------ ring and buffer
    def held(self, name, runs, seed=None, blocks=(), with_duty=True, start=None, nudges=0, stretch=False):
        outputs = [f"{name}_{index}.txt" for index in range(len(runs))]

        # As in the model bench's settled points, a run whose operating
        # point fails is tried again with nbias half a millivolt higher.
        for attempt in range(nudges + 1):
            text = duty.held_deck(self.corner, name, runs, STEP_PS, name, start)
            if blocks:
                text, drawn = mismatch.scatter(text, blocks, seed)
                self.drawn |= {(seed, path): value for path, value in drawn.items()}
            try:
                log = self.run(name, text, outputs)
                break
            except spice.SpiceError:
                if attempt == nudges:
                    raise
                print(f"# {name}: operating point failed, nbias moved by {NUDGE * 1e3:.1f} mV")
                runs = [dataclasses.replace(run, nbias=run.nbias + NUDGE) for run in runs]

        results, frequencies = [], []
        settle = SETTLE_NS * 1e-9
        for run, output in zip(runs, outputs):
            wave = measure.read_wrdata(self.corner.folder / output, t_stop=run.stop_ns * 1e-9)
            frequency = duty.pooled_frequency(wave, duty.HELD_NODES, self.level, settle)
            frequencies.append(frequency)
            if not with_duty:
                results.append({"frequency": frequency})
                continue
            try:
                clk, _ = duty.settled_duty(wave["time"], wave["v(clk)"], self.level, settle)
                ring, _ = duty.settled_duty(wave["time"], wave["v(ph0)"], self.level, settle)
            except measure.MeasureError:
                if not stretch:
                    raise
                results = None
                continue
            if results is not None:
                results.append({"frequency": frequency, "clk": 100 * clk, "ring": 100 * ring, "log": log})
        if results is not None:
            return results

        # A seed 20 % slower than nominal can end its window short of a
        # whole period, so the deck runs once more with each window set by
        # the run's own frequency.
        print(f"# {name}: fewer than two rising edges, run again with longer windows")
        longer = [dataclasses.replace(run, stop_ns=max(run.stop_ns, stop_ns(frequency)))
                  for run, frequency in zip(runs, frequencies)]
        return self.held(name, longer, seed, blocks, with_duty, start, nudges)


def stop_ns(frequency):
    return SETTLE_NS + STOP_PERIODS * 1e9 / frequency


# ---------------------------------------------------------------- nominal
def search_bands(bench):
    """Frequency at vmid of every band, nominal, and the band that search keeps for each N."""
    vmid = bench.corner.vdd / 2
    starts, fvmid = {}, {}
    for band in BANDS:
        starts[band] = bench.bias(f"search{band}", band, vmid)
        run = duty.HeldRun(band, vmid, starts[band]["nfix"], starts[band]["pbias"],
                           SEARCH_STOP_NS.get(band, SEARCH_STOP_DEFAULT_NS))
        fvmid[band] = bench.held(f"search{band}_ring", [run], with_duty=False)[0]["frequency"]
    chosen = {n: min(BANDS, key=lambda band: abs(fvmid[band] - n * F_REF)) for n in N_VALUES}
    return fvmid, chosen, starts


def top_bands(bench, fvmid, starts):
    """Nominal ring and clk duty at vmid in the top bands, whether or not an N is placed there."""
    vmid = bench.corner.vdd / 2
    runs = [duty.HeldRun(band, vmid, starts[band]["nfix"], starts[band]["pbias"], stop_ns(fvmid[band]))
            for band in TOP_BANDS]
    return dict(zip(TOP_BANDS, bench.held("top_ring", runs)))


def tune(bench, n, band, fvmid, start):
    """nbias that puts the nominal oscillator on N x F_REF in band, by secant steps."""
    vmid = bench.corner.vdd / 2
    target = n * F_REF
    points = [(vmid, fvmid)]
    nbias = vmid + (target / fvmid - 1) / KV_PRIOR
    for step in range(SECANT_STEPS):
        if not NBIAS_RANGE[0] <= nbias <= NBIAS_RANGE[1]:
            raise measure.MeasureError(f"N = {n}, band {band}: nbias {nbias:.4f} V is outside the pump's range")
        bias = bench.bias(f"tune{n}_{step}", band, nbias, start)
        run = duty.HeldRun(band, nbias, bias["nfix"], bias["pbias"], stop_ns(target))
        result = bench.held(f"tune{n}_{step}_ring", [run])[0]
        if abs(result["frequency"] / target - 1) <= FREQUENCY_TOLERANCE:
            result["start"] = duty.initial_solution(result["log"])
            return run, bias, result
        points.append((nbias, result["frequency"]))
        (low, f_low), (high, f_high) = points[-2], points[-1]
        nbias = high + (target - f_high) * (high - low) / (f_high - f_low)
    raise measure.MeasureError(f"N = {n}, band {band}: nominal frequency not within "
                               f"{100 * FREQUENCY_TOLERANCE:.2f} % after {SECANT_STEPS} steps")


# ---------------------------------------------------------------- report
def sigma_line(name, values):
    print(f"{name} = {duty.spread(values):.4f}")


def main():
    corner = spice.corner_from_env()
    bench = Bench(corner)

    # band that search keeps, and the nominal lock points
    fvmid, chosen, starts = search_bands(bench)
    for band in BANDS:
        print(f"band{band}_fvmid_ghz = {fvmid[band] / 1e9:.4f}")
    for band, result in top_bands(bench, fvmid, starts).items():
        print(f"band{band}_vmid_ring_pct = {result['ring']:.3f}")
        print(f"band{band}_vmid_clk_pct = {result['clk']:.3f}")
    points = {}
    for n in N_VALUES:
        points[n] = tune(bench, n, chosen[n], fvmid[chosen[n]], starts[chosen[n]])

    # seeds, each with its own pbias at every N
    # Every held run starts from the nominal solution at its N, so a seed
    # has one deck an N.
    runs = {n: [] for n in N_VALUES}
    seed_pbias = {}
    for seed in mismatch.SEEDS:
        for n in N_VALUES:
            nominal, bias, result = points[n]
            scattered = bench.bias(f"seed{seed}_n{n}", nominal.band, nominal.nbias, bias, seed)
            seed_pbias[(seed, n)] = scattered
            held = duty.HeldRun(nominal.band, nominal.nbias, scattered["nfix"], scattered["pbias"], nominal.stop_ns)
            runs[n] += bench.held(f"seed{seed}_n{n}_ring", [held], seed, RING + BUFFER, start=result["start"],
                                  nudges=NUDGES, stretch=True)

    # shares at one N
    nominal, bias, result = points[SHARE_N]
    start = result["start"]
    shares = {"ring": [], "replica": [], "buffer": []}
    replica_runs = [duty.HeldRun(nominal.band, nominal.nbias, seed_pbias[(seed, SHARE_N)]["nfix"],
                                 seed_pbias[(seed, SHARE_N)]["pbias"], nominal.stop_ns) for seed in SHARE_SEEDS]
    shares["replica"] = bench.held(f"share_replica_n{SHARE_N}", replica_runs, start=start, nudges=NUDGES,
                                   stretch=True)
    for seed in SHARE_SEEDS:
        shares["ring"] += bench.held(f"share_ring_{seed}", [nominal], seed, RING, start=start, nudges=NUDGES,
                                     stretch=True)
        shares["buffer"] += bench.held(f"share_buffer_{seed}", [nominal], seed, BUFFER, start=start, nudges=NUDGES,
                                       stretch=True)

    # figures
    print(f"# duty bench at {corner.name}: clk into 20 fF at vdd/2, whole periods after {SETTLE_NS} ns, "
          f"{STEP_PS} ps steps, bias held at each seed's own operating point")
    print("#  N  band  nbias_V  f_nom_GHz  f_seeds_GHz      clk_nom_%  clk_min_%  clk_max_%  clk_sigma_%"
          "  ph0_nom_%  ph0_min_%  ph0_max_%")
    everything, ring_all = [], []
    for n in N_VALUES:
        nominal, _, result = points[n]
        frequencies = [run["frequency"] for run in runs[n]]
        clk = [run["clk"] for run in runs[n]]
        ring = [run["ring"] for run in runs[n]]
        everything += clk
        ring_all += ring
        print(f"# {n:2d}  {nominal.band:4d}  {nominal.nbias:7.4f}  {result['frequency'] / 1e9:9.4f}"
              f"  {min(frequencies) / 1e9:6.4f}-{max(frequencies) / 1e9:6.4f}  {result['clk']:9.3f}"
              f"  {min(clk):9.3f}  {max(clk):9.3f}  {duty.spread(clk):11.3f}  {result['ring']:9.3f}"
              f"  {min(ring):9.3f}  {max(ring):9.3f}")
        print(f"n{n}_band = {nominal.band}")
        print(f"n{n}_nbias_v = {nominal.nbias:.5f}")
        print(f"n{n}_nominal_ghz = {result['frequency'] / 1e9:.4f}")
        print(f"n{n}_seed_low_pct = {100 * abs(min(frequencies) / result['frequency'] - 1):.3f}")
        print(f"n{n}_seed_high_pct = {100 * abs(max(frequencies) / result['frequency'] - 1):.3f}")
        print(f"n{n}_seed_sigma_pct = {100 * duty.spread(frequencies) / result['frequency']:.3f}")
        print(f"n{n}_nominal_pct = {result['clk']:.3f}")
        print(f"n{n}_min_pct = {min(clk):.3f}")
        print(f"n{n}_max_pct = {max(clk):.3f}")
        sigma_line(f"n{n}_sigma_pct", clk)
        print(f"n{n}_ring_nominal_pct = {result['ring']:.3f}")
        print(f"n{n}_ring_min_pct = {min(ring):.3f}")
        print(f"n{n}_ring_max_pct = {max(ring):.3f}")
        sigma_line(f"n{n}_ring_sigma_pct", ring)

    print("# seed  " + "  ".join(f"n{n}_GHz  n{n}_clk_%  n{n}_ph0_%" for n in N_VALUES))
    for index, seed in enumerate(mismatch.SEEDS):
        print(f"# {seed}  " + "  ".join(f"{runs[n][index]['frequency'] / 1e9:7.4f}  {runs[n][index]['clk']:9.3f}"
                                       f"  {runs[n][index]['ring']:9.3f}" for n in N_VALUES))
    print(f"# shares at N = {SHARE_N} over the first {len(SHARE_SEEDS)} seeds, to keep the bench near "
          f"15 CPU minutes; the N = {SHARE_N} row above has all {len(mismatch.SEEDS)}")
    for source, results in shares.items():
        sigma_line(f"sigma_{source}_pct", [run["clk"] for run in results])
    together = [run["clk"] for run in runs[SHARE_N][:len(SHARE_SEEDS)]]
    sigma_line("sigma_all_pct", together)
    print(f"share_seeds = {len(SHARE_SEEDS)}")

    print(f"ring_min_pct = {min(ring_all):.3f}")
    print(f"ring_max_pct = {max(ring_all):.3f}")
    print(f"drawn_sigma_mv = {1e3 * duty.spread(bench.drawn.values()):.3f}")
    print(f"sigma_vth_mv = {1e3 * mismatch.SIGMA_VTH:.1f}")
    print(f"seeds = {len(mismatch.SEEDS)}")
    print(f"min_pct = {measure.worst_min(everything):.3f}")
    print(f"max_pct = {measure.worst_max(everything):.3f}")
    print(f"cpu_s = {bench.cpu:.1f}")


if __name__ == "__main__":
    spice.bench(main, "duty")
