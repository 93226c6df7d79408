#!/usr/bin/env python3
# ------------------------------------------------------------------
# divider.py  exact fb count of tspc_div2 and prog_counter
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import decks, divider, measure, spice  # noqa: E402

FREQUENCIES_GHZ = (1.4, 4.0, 7.0)
CODES = (0, 1, 2, 3)
EDGE_PS = 20
FIRST_EDGE_PS = 50
MAX_STEP = "3p"
# The counter joins its count within two half periods from any state, so
# fb edges are counted from four half periods on.
SETTLE_CYCLES = 8
PERIODS = 3
# The first counted fb edge can come up to one fb period after the
# settling time, and each fb edge trails its clock edge.
SPARE_CYCLES = 2
SEARCH_CODE = 3
SEARCH_LOW_GHZ = 4.0
SEARCH_HIGH_GHZ = 12.0
SEARCH_STEP_GHZ = 0.25

# clock_switch's PLL input and the detector's fb gates (five fins) are
# not in this bench's netlist, so 1 fF stands in for each. vco_clk comes
# from an ideal source, so its loads do not shape its edges.
SWITCH_LOAD = "1f"
DETECTOR_LOAD = "1f"
NETS = ["vco_clk", "half", "halfb", "fb", "div_sel0", "div_sel1"]
PROBES = ["v(vco_clk)", "v(half)", "v(fb)", "v(xdiv2.a)", "v(xdiv2.b)", "v(xdiv2.q)",
          "v(xcounter.q0)", "v(xcounter.q1)", "v(xcounter.q2)", "v(xcounter.q3)"]


# ---------------------------------------------------------------- deck
def stop_seconds(frequency, code):
    cycles = SETTLE_CYCLES + (PERIODS + 1) * divider.ratio(code) + SPARE_CYCLES
    return cycles / frequency


# The counter starts precharged with every flop low, one of its states.
# Left to the operating point its dynamic nodes come out part-way, and
# gmin stepping then costs about 2.5 s of every transient.
COUNTER_START = {"a": 1, "b": 1, "q": 0, "t": 0, "u": 0}


def start_values(vdd):
    toggle = [f"v(xdiv2.{net})={vdd * level:.4f}" for net, level in decks.DIVIDER_START.items()]
    counter = [f"v(xcounter.{net}{flop})={vdd * level:.4f}"
               for flop in range(4) for net, level in COUNTER_START.items()]
    return " ".join(toggle) + "\n+ " + " ".join(counter)


def deck(corner, title, frequency, codes, template):
    """tspc_div2 and prog_counter on an ideal vco_clk, one transient for each div_sel code."""
    vdd = corner.vdd
    period = 1 / frequency
    high = period / 2 - EDGE_PS * 1e-12
    runs = []
    for code in codes:
        levels = decks.bits("div_sel", code, 2)
        runs.append(f"alter vdiv_sel0 {vdd * levels['div_sel0']:.4f}\n"
                    f"alter vdiv_sel1 {vdd * levels['div_sel1']:.4f}\n"
                    f"tran 1p {stop_seconds(frequency, code) * 1e9:.4f}n 0 {MAX_STEP}\n"
                    f"wrdata {template.format(code=code)} {' '.join(PROBES)}")
    return f"""{title}
{spice.include_lines(corner)}
Vdd vdd 0 {vdd}
Vclk vco_clk 0 pulse(0 {vdd} {FIRST_EDGE_PS}p {EDGE_PS}p {EDGE_PS}p {high * 1e12:.4f}p {period * 1e12:.4f}p)
{decks.static_inputs(vdd, decks.bits('div_sel', codes[0], 2))}
Xdiv2 vco_clk half halfb vdd 0 tspc_div2
Xcounter half div_sel0 div_sel1 fb vdd 0 prog_counter
Cload vco_clk 0 {{20f*cscale}}
Cswitch vco_clk 0 {SWITCH_LOAD}
Cdetector fb 0 {DETECTOR_LOAD}
{decks.wire_loads(NETS)}
{decks.SHUNT}.ic {start_values(vdd)}
.control
{spice.WRDATA}{chr(10).join(runs)}
.endc
.end
"""


# ---------------------------------------------------------------- count
def count_case(path, vdd, frequency, code):
    """Counts of the settled fb periods, wrong periods and the measured clock frequency."""
    wave = measure.read_wrdata(path, t_stop=stop_seconds(frequency, code))
    time = wave["time"]
    clock = measure.crossings(time, wave["v(vco_clk)"], vdd / 2, "rise")
    fb = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    counts = divider.settled_counts(clock, fb, SETTLE_CYCLES / frequency)
    errors = divider.count_errors(counts, divider.ratio(code), PERIODS)
    return counts, errors, measure.frequency(clock)


def run_frequency(corner, name, frequency, codes):
    template = f"{name}_{{code}}.txt"
    outputs = [template.format(code=code) for code in codes]
    title = f"Junrail feedback divider, {frequency / 1e9:.2f} GHz"
    spice.run_deck(corner.folder, name, deck(corner, title, frequency, codes, template), outputs)
    return {code: count_case(corner.folder / template.format(code=code), corner.vdd, frequency, code)
            for code in codes}


def describe(counts):
    return " ".join(str(count) for count in counts) if len(counts) else "none"


# ---------------------------------------------------------------- highest exact input
def exact_at(corner, ghz):
    """True when every settled fb period at div_sel SEARCH_CODE counts exactly."""
    name = f"search_{ghz:.2f}".replace(".", "p")
    try:
        results = run_frequency(corner, name, ghz * 1e9, (SEARCH_CODE,))
    except spice.SpiceError as error:
        # A search point above the oscillator's reach that the simulator
        # cannot finish is taken as not exact, which only lowers the result.
        print(f"# search {ghz:.2f} GHz: no result, {error}")
        return False
    counts, errors, _ = results[SEARCH_CODE]
    print(f"# search {ghz:.2f} GHz div_sel {SEARCH_CODE}: {describe(counts)}, {errors} wrong")
    return errors == 0


def highest_exact(corner, low_exact):
    if not low_exact:
        print(f"# {SEARCH_LOW_GHZ:.2f} GHz already counts wrong at div_sel {SEARCH_CODE}, so no search")
        return 0.0
    low, high = SEARCH_LOW_GHZ, SEARCH_HIGH_GHZ
    while high - low > SEARCH_STEP_GHZ:
        middle = round((low + high) / 2 / SEARCH_STEP_GHZ) * SEARCH_STEP_GHZ
        if exact_at(corner, middle):
            low = middle
        else:
            high = middle
    if high == SEARCH_HIGH_GHZ:
        print(f"# every search point counted exactly, {SEARCH_HIGH_GHZ:.2f} GHz itself was not run")
    return low


# ---------------------------------------------------------------- main
def main():
    corner = spice.corner_from_env()
    print(f"# divider bench at {corner.name}, ideal vco_clk with {EDGE_PS} ps edges, "
          f"{PERIODS} fb periods counted after {SETTLE_CYCLES} input cycles")

    errors, measured, wrong_by_case = 0, {}, {}
    for ghz in FREQUENCIES_GHZ:
        name = f"count_{ghz:.1f}".replace(".", "p")
        results = run_frequency(corner, name, ghz * 1e9, CODES)
        for code, (counts, wrong, clock) in results.items():
            errors += wrong
            measured.setdefault(ghz, []).append(clock)
            print(f"# {ghz:.1f} GHz div_sel {code} (N {divider.ratio(code)}): {describe(counts)}, {wrong} wrong")
            wrong_by_case[(ghz, code)] = wrong

    print(f"count_errors = {errors}")
    print(f"fmax_tested_ghz = {max(measured[max(FREQUENCIES_GHZ)]) / 1e9:.4f}")
    print(f"fmin_tested_ghz = {min(measured[min(FREQUENCIES_GHZ)]) / 1e9:.4f}")
    print(f"fmax_exact_ghz = {highest_exact(corner, wrong_by_case[(SEARCH_LOW_GHZ, SEARCH_CODE)] == 0):.2f}")


if __name__ == "__main__":
    spice.bench(main, "divider")
