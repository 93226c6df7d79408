# ------------------------------------------------------------------
# corrector.py  small-signal figures of the duty-cycle corrector
# ------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from junrail import blocks, decks, duty, mismatch, model, spice
from junrail.measure import MeasureError, crossings, duty_from_edges, read_wrdata
from junrail.rawfile import read_ascii_raw

ROOT = Path(__file__).resolve().parent.parent
BUFFER = ROOT / "circuits" / "out_buffer.sp"

F_OUT = 4.0e9                    # Hz, lock point of the model bench
DCC_SPAN = 0.040                 # V, each held copy from vdd/2
SETTLE_NS = 0.25
PERIODS = 5                      # whole ring periods in the window
STEP_PS = 1
COUPLING_GUESS = 0.92            # gate swing over ph0 swing, for the presets only
RAIL_MARGIN = 0.1                # V, initial solution outside the rails

# out_buffer's input network, copied into the linear decks
NETWORK = ("ccouple", "rdcc", "rup", "rdown")
NETWORK_NODES = {"in": "ph0", "gate": "gate", "dcc": "dcc", "vdd": "vdd", "vss": "0"}

# The broken loops keep their operating point through a low-pass of
# 1e15 s, which leaks less than 1e-12 of the loop signal at 1 mHz. Its
# resistor is kept low because rshunt puts 10 Gohm on the node, and 1 Gohm
# there moved the copy 9 % off its node.
OPEN_R = 1.0
OPEN_C = 1e15

LOOP_SWEEP = (20, 1e3, 1e9)      # points a decade, Hz
STOPPED_SWEEP = (5, 1e-3, 1e3)
NOISE_SWEEP = (10, 1e3, 1e9)
F_LOW, F_HIGH = 10e3, 100e6
FLAT = 0.01                      # DC gain read where two points agree this well
LOOP_PRINTED = ["i(vcorrector)", "v(dcc)", "v(gate)", "v(clk)"]
STOPPED_PRINTED = ["v(dcc)", "v(clk)", "v(xcorrector.park)"]


# ---------------------------------------------------------------- results
@dataclass
class DutySlope:
    frequency: float             # Hz, ring with its bias held
    dcc: tuple                   # V, held level of each copy
    gate: tuple                  # V, window mean of gate
    clk_mean: tuple              # V, window mean of clk
    duty: tuple                  # fraction
    gate_ratio: float            # gate DC level per volt of dcc
    coupling: float              # gate swing over ph0 swing
    edge_per_gate: float         # s/V, rising clk edge
    fall_per_gate: float         # s/V, falling clk edge
    cpu_seconds: float

    @property
    def duty_per_gate(self):
        return (self.duty[1] - self.duty[0]) / (self.gate[1] - self.gate[0])

    @property
    def duty_per_dcc(self):
        return self.duty_per_gate * self.gate_ratio

    @property
    def mean_per_gate(self):
        return (self.clk_mean[1] - self.clk_mean[0]) / (self.gate[1] - self.gate[0])

    @property
    def edge_per_dcc(self):
        return self.edge_per_gate * self.gate_ratio


@dataclass
class LoopGain:
    frequency: np.ndarray        # Hz
    loop: np.ndarray             # complex, positive real at DC for negative feedback
    ugf: float                   # Hz
    phase_margin: float          # degrees
    dc_gain: float
    dcc: float                   # V, operating point
    power: float                 # W, corrector supply
    cpu_seconds: float


@dataclass
class StoppedLoop:
    loop_gain: float             # signed, at DC
    buffer_gain: float           # clk over dcc
    corrector_gain: float        # dcc over clk
    closes: bool
    dcc: float                   # V, operating point
    clk: float
    clamped: bool
    cpu_seconds: float


@dataclass
class EdgeNoise:
    frequency: np.ndarray        # Hz
    psd: np.ndarray              # s^2/Hz, rising clk edge, one-sided
    corrector_psd: np.ndarray    # s^2/Hz, corrector devices alone
    rms: float                   # s, F_LOW to F_HIGH, not filtered by the PLL
    corrector_rms: float
    cpu_seconds: float

    def phase_psd(self, offsets, f_out):
        """Phase noise in rad^2/Hz at f_out, log-log between the simulated points."""
        offsets = np.asarray(offsets, dtype=float)
        if np.any(offsets < self.frequency[0]) or np.any(offsets > self.frequency[-1]):
            raise MeasureError(f"offsets reach outside {self.frequency[0]:.3g} to {self.frequency[-1]:.3g} Hz")
        psd = np.exp(np.interp(np.log(offsets), np.log(self.frequency), np.log(self.psd)))
        return (2 * np.pi * f_out) ** 2 * psd


# ---------------------------------------------------------------- netlist pieces
def missing_blocks(corner, names):
    """Blocks that the corner's netlist does not define, to be included from circuits/."""
    netlist = Path(corner.netlist)
    defined = mismatch.subcircuits(netlist.read_text(errors="replace"), netlist.parent)
    return [name for name in names if name not in defined]


def input_network(text):
    """out_buffer's coupling capacitor and bias resistors, renamed and on top-level nets."""
    lines, inside = {}, False
    for line in mismatch.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "out_buffer"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword not in NETWORK:
            continue
        if len(words) != 4:
            raise MeasureError(f"out_buffer: '{line}' is not 'name node node value'")
        nets = []
        for net in words[1:3]:
            net = net.lower()
            if net not in NETWORK_NODES:
                raise MeasureError(f"out_buffer: {words[0]} connects {net}, which the model does not carry")
            nets.append(NETWORK_NODES[net])
        lines[keyword] = (f"{words[0]}_model", nets, words[3])
    missing = [name for name in NETWORK if name not in lines]
    if missing:
        raise MeasureError(f"out_buffer has no {', '.join(missing)}")
    return lines


# The running buffer is modelled as clk's mean on a line in gate's mean,
# measured on the held copies, behind out_buffer's own input network. The
# network keeps the divider's load on dcc and the pole of Rdcc against
# Ccouple near 43 MHz, which takes about 8 degrees at the loop's crossing.
def network_lines(coupling):
    """The input network with the gate's own load, which sets the swing ratio coupling."""
    if not 0.5 < coupling < 1.0:
        raise MeasureError(f"coupling {coupling:.4f} is not a capacitive divider's")
    if not BUFFER.is_file():
        raise MeasureError(f"{BUFFER} is missing")
    network = input_network(BUFFER.read_text())
    text = [f"{name} {nets[0]} {nets[1]} {value}" for name, nets, value in network.values()]
    capacitor = network["ccouple"][2].strip("{}")
    text.append(f"Cgate_load gate 0 {{({capacitor})*{1 / coupling - 1:.6f}}}")
    return "\n".join(text)


def buffer_source(slope, node, controlling):
    """clk's mean as a line in gate's mean through the two held copies."""
    return (f"Bclk {node} 0 v = {slope.clk_mean[0]:.6f} + {slope.mean_per_gate:.6f}"
            f" * (v({controlling}) - {slope.gate[0]:.6f})")


# ---------------------------------------------------------------- readers
def read_printed(path, names):
    """Values of 'print' lines (name = value), each name printed exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: listing is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: value of {name} is not numeric") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values.setdefault(name, []).append(value)
    result = {}
    for name in names:
        found = values.get(name.lower(), [])
        if len(found) != 1:
            raise MeasureError(f"{path}: {name} printed {len(found)} times, once expected")
        result[name] = found[0]
    return result


def initial_solution(path):
    """Every node voltage of the first 'Initial Transient Solution' table of an ngspice log."""
    return duty.initial_solution(path, prefixes=("",))


def check_rails(values, vdd, margin=RAIL_MARGIN):
    """Fail when a node of an initial solution lies outside the rails."""
    outside = {name: value for name, value in values.items() if not -margin <= value <= vdd + margin}
    if outside:
        name = max(outside, key=lambda item: abs(outside[item]))
        raise spice.SpiceError(f"the run starts with {name} at {outside[name]:.4g} V, outside the rails")


def read_complex(path, name):
    """Frequencies and a complex vector written by wrdata as NAME_re and NAME_im."""
    wave = read_wrdata(path, scale="frequency")
    for part in ("re", "im"):
        if f"{name}_{part}" not in wave:
            raise MeasureError(f"{path}: no column {name}_{part}")
    return wave["frequency"], wave[f"{name}_re"] + 1j * wave[f"{name}_im"]


def read_noise(path, group=".xcorrector."):
    """Output noise density (V/rtHz) of a .noise plot, in total and of the devices in group."""
    names, data = read_ascii_raw(path)
    if names[0] != "frequency":
        raise MeasureError(f"{path}: first vector is {names[0]}, not frequency")
    if "onoise_spectrum" not in names:
        raise MeasureError(f"{path}: no onoise_spectrum")
    parts = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg", "_rs", "_thermal")
    power = np.zeros(len(data))
    for column, name in enumerate(names):
        if name.startswith("onoise_") and group in name and not name.endswith(parts):
            power += data[:, column] ** 2
    if not np.any(power > 0):
        raise MeasureError(f"{path}: no device noise under {group}")
    total = data[:, names.index("onoise_spectrum")]
    if np.any(power > total ** 2 * (1 + 1e-6)):
        raise MeasureError(f"{path}: the devices under {group} exceed the total")
    return data[:, 0], total, np.sqrt(power)


# ---------------------------------------------------------------- extractors
def suffix(copy):
    return "" if copy == 0 else f"_{copy}"


def probe(net, copy):
    """Column of clk or gate of one buffer copy."""
    if net == "gate":
        return f"v(xbuffer{suffix(copy)}.gate)"
    return f"v({net}{suffix(copy)})"


def ring_window(time, ph0, level, start, periods):
    """The first periods whole ring periods after start, as (begin, end)."""
    rises = crossings(time, ph0, level, "rise")
    rises = rises[rises >= start]
    if len(rises) < periods + 1:
        raise MeasureError(f"{len(rises)} rising ph0 edges after {start:.3e} s, {periods + 1} needed")
    return float(rises[0]), float(rises[periods])


def window_duty(time, clk, level, begin, end):
    """Mean duty of the whole clk periods that start inside [begin, end]."""
    rises = crossings(time, clk, level, "rise")
    falls = crossings(time, clk, level, "fall")
    rises = rises[(rises >= begin) & (rises <= end)]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising clk edges in the window, a whole period needs 2")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    return float(np.mean(duty_from_edges(rises, falls)))


def paired_shift(first, second, period):
    """Mean of second minus first over edges that pair within a quarter period."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if len(first) < 2 or len(second) < 2:
        raise MeasureError("fewer than 2 edges to pair")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("an edge is not finite")
    nearest = np.abs(second[None, :] - first[:, None]).argmin(axis=1)
    shifts = second[nearest] - first
    if np.any(np.abs(shifts) > period / 4) or len(set(nearest)) != len(nearest):
        raise MeasureError("edges of the two copies do not pair within a quarter period")
    return float(np.mean(shifts))


def coupling_ratio(time, gate, ph0, begin, end):
    """Peak-to-peak of gate over that of ph0 inside [begin, end]."""
    inside = (np.asarray(time) >= begin) & (np.asarray(time) <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than 3 samples in the window")
    swing = np.ptp(np.asarray(ph0)[inside])
    if swing <= 0:
        raise MeasureError("ph0 does not swing in the window")
    return float(np.ptp(np.asarray(gate)[inside]) / swing)


def copy_figures(wave, vdd, start, periods, copies=2):
    """Window means, duty and edges of every buffer copy over whole ring periods."""
    level = vdd / 2
    for column in ["time", "v(ph0)"] + [probe(net, copy) for copy in range(copies) for net in ("clk", "gate")]:
        if column not in wave:
            raise MeasureError(f"no column {column}")
    time = wave["time"]
    begin, end = ring_window(time, wave["v(ph0)"], level, start, periods)
    period = (end - begin) / periods
    figures = []
    for copy in range(copies):
        clk, gate = wave[probe("clk", copy)], wave[probe("gate", copy)]
        rises = crossings(time, clk, level, "rise")
        falls = crossings(time, clk, level, "fall")
        figures.append({"gate": duty.window_mean(time, gate, begin, end),
                        "clk_mean": duty.window_mean(time, clk, begin, end),
                        "duty": window_duty(time, clk, level, begin, end + period),
                        "coupling": coupling_ratio(time, gate, wave["v(ph0)"], begin, end),
                        "rises": rises[(rises >= begin) & (rises < end)],
                        "falls": falls[(falls >= begin) & (falls < end)]})
    return figures, 1 / period


def slope_from_copies(figures, frequency, dcc, gate_ratio, cpu_seconds=0.0):
    """DutySlope from the figures of two copies held at the levels dcc."""
    if len(figures) != 2 or len(dcc) != 2:
        raise MeasureError("a slope needs exactly two copies")
    low, high = figures
    spread = high["gate"] - low["gate"]
    if abs(spread) < 1e-3:
        raise MeasureError(f"the copies' gate means differ by {spread * 1e3:.3f} mV, too little for a slope")
    if not 0.1 < gate_ratio < 1.0:
        raise MeasureError(f"gate ratio {gate_ratio:.4f} is not a divider's")
    period = 1 / frequency
    rise = paired_shift(low["rises"], high["rises"], period)
    fall = paired_shift(low["falls"], high["falls"], period)
    coupling = float(np.mean([low["coupling"], high["coupling"]]))
    return DutySlope(frequency=frequency, dcc=tuple(dcc), gate=(low["gate"], high["gate"]),
                     clk_mean=(low["clk_mean"], high["clk_mean"]), duty=(low["duty"], high["duty"]),
                     gate_ratio=gate_ratio, coupling=coupling, edge_per_gate=rise / spread,
                     fall_per_gate=fall / spread, cpu_seconds=cpu_seconds)


def unity_crossing(frequency, loop):
    """Unity-gain frequency (log interpolation) and phase margin in degrees of a loop gain.

    The loop gain is positive real at DC for negative feedback, so its
    unwrapped phase starts near 0 and the margin is 180 degrees plus the
    phase at the crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 3:
        raise MeasureError("frequency and loop gain must be 1-D arrays of one length, 3 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must increase and the loop gain be finite")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not a negative feedback")
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or len(below) == 0:
        raise MeasureError("the loop gain does not cross unity inside the sweep")
    if len(below) > 1:
        raise MeasureError(f"the loop gain crosses unity {len(below)} times")
    k = below[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    ugf = float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return ugf, float(180 + crossing)


def dc_value(frequency, values, flat=FLAT):
    """The lowest-frequency value, after checking that the next point agrees within flat."""
    values = np.asarray(values)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a DC value needs 2 finite points or more")
    if abs(values[1] - values[0]) > flat * abs(values[0]):
        raise MeasureError(f"the response still moves at {frequency[0]:.3g} Hz, so it gives no DC value")
    return values[0]


def timing_noise(frequency, gate_noise, corrector_noise, edge_per_gate, cpu_seconds=0.0):
    """EdgeNoise from gate noise densities (V/rtHz) and the rising edge's shift per gate volt."""
    frequency = np.asarray(frequency, dtype=float)
    gate_noise = np.asarray(gate_noise, dtype=float)
    corrector_noise = np.asarray(corrector_noise, dtype=float)
    if not np.isfinite(edge_per_gate) or edge_per_gate == 0:
        raise MeasureError("edge shift per gate volt is zero or not finite")
    if frequency[0] > F_LOW or frequency[-1] < F_HIGH * (1 - 1e-6):
        raise MeasureError(f"noise covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                           f"not {F_LOW:.3g} to {F_HIGH:.3g}")
    psd = edge_per_gate ** 2 * gate_noise ** 2
    own = edge_per_gate ** 2 * corrector_noise ** 2
    high = min(F_HIGH, frequency[-1])
    try:
        rms = np.sqrt(model.integrated_phase(frequency, psd, F_LOW, high))
        own_rms = np.sqrt(model.integrated_phase(frequency, own, F_LOW, high))
    except model.ModelError as error:
        raise MeasureError(str(error)) from None
    return EdgeNoise(frequency, psd, own, float(rms), float(own_rms), cpu_seconds)


# ---------------------------------------------------------------- decks
def header(corner, title, parents=()):
    return blocks.header(corner, title, list(parents) + missing_blocks(corner, ["duty_corrector", "out_buffer"]))


def enables(vdd, band):
    return {f"en{leg}": vdd if band >= leg else 0.0 for leg in range(1, 8)}


def held_start(vdd, copies):
    """Logic levels of the ring's dummy loads and every buffer copy under the held phases and low gates."""
    phases = dict(zip(blocks.PHASES, (0.0, vdd, 0.0, vdd, 0.0)))
    values = {f"xring.dl{k}": vdd - phases[f"ph{k}"] for k in range(1, 5)}
    for copy in range(copies):
        for net, level in (("first", vdd), ("second", 0.0), ("third", vdd)):
            values[f"xbuffer{suffix(copy)}.{net}"] = level
        values[f"clk{suffix(copy)}"] = 0.0
    return " ".join(f"v({name})={value:.4f}" for name, value in values.items())


def slope_deck(corner, band, bias, levels, presets, stop_ns, output, step_ps=STEP_PS):
    """ring_vco with its bias held and one out_buffer a dcc level, each copy driven by ph0.

    Copies past the first take ph0 through an ideal copy, so ph0 carries
    one buffer as in pll.sp and the dummy loads of ph1 to ph4 match it.
    The corrector is left off clk, because its input (300 kohm, and 2 fF
    in series with the edge detector) adds a few percent to the 20 fF load.
    """
    vdd = corner.vdd
    nbias, nfix, pbias = bias
    lines = []
    for copy, (level, preset) in enumerate(zip(levels, presets)):
        source = "ph0" if copy == 0 else "ph0_copy"
        lines += [f"Xbuffer{suffix(copy)} {source} dcc{suffix(copy)} clk{suffix(copy)} vdd 0 out_buffer",
                  f"Vdcc{suffix(copy)} dcc{suffix(copy)} 0 {level:.6f}",
                  f"Cload{suffix(copy)} clk{suffix(copy)} 0 {{20f*cscale}}",
                  blocks.wires([f"clk{suffix(copy)}", f"dcc{suffix(copy)}"])]
    if len(levels) > 1:
        lines.append("Ecopy ph0_copy 0 ph0 0 1")
    gates = " ".join(f"v(xbuffer{suffix(copy)}.gate)={preset:.6f}" for copy, preset in enumerate(presets))
    probes = ["v(ph0)"] + [probe(net, copy) for copy in range(len(levels)) for net in ("clk", "gate")]
    return f"""{header(corner, f"Junrail corrector, duty slope in band {band}", ["ring_vco"])}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {nbias:.6f}
Vnfix nfix 0 {nfix:.6f}
Vpbias pbias 0 {pbias:.6f}
{chr(10).join(f"V{net} {net} 0 {level:.4f}" for net, level in enables(vdd, band).items())}
{blocks.ring_line()}
{chr(10).join(lines)}
{blocks.wires(blocks.PHASES)}
.nodeset {held_start(vdd, len(levels))}
{decks.TUNING_SHUNT}{blocks.ring_start(vdd)}
.ic {gates}
.control
{spice.WRDATA}tran 1p {stop_ns:.4f}n 0 {step_ps}p
wrdata {output} {' '.join(probes)}
.endc
.end
"""


def corrector_lines(clk, running):
    """duty_corrector on its own supply, idle held low while edges would hold it there."""
    lines = ["Vcorrector vdd vdd_corrector 0",
             blocks.instance("corrector", "duty_corrector", {"clk": clk, "dcc": "dcc"}, vdd="vdd_corrector"),
             blocks.wires([clk, "dcc"])]
    if running:
        lines.append("Vidle xcorrector.idle 0 0")
    return "\n".join(lines)


def written(output, names):
    """Control lines that write complex vectors as their real and imaginary parts."""
    lines = [f"let {name}_{part} = {function}({name})" for name in names
             for part, function in (("re", "real"), ("im", "imag"))]
    columns = " ".join(f"{name}_{part}" for name in names for part in ("re", "im"))
    return "\n".join(lines) + f"\n{spice.WRDATA}wrdata {output} {columns}"


def loop_deck(corner, slope, listing, output, sweep=LOOP_SWEEP):
    """The corrector closing its loop through the linear buffer, broken at the source's input.

    Bclk is unilateral, so the break leaves dcc, gate and clk loaded as in
    the closed loop. Its input follows gate at DC through the low-pass and
    the injection rides on its output.
    """
    points, low, high = sweep
    return f"""{header(corner, "Junrail corrector, loop gain while running")}
Vdd vdd 0 {corner.vdd}
Vph0 ph0 0 {corner.vdd / 2:.4f}
{network_lines(slope.coupling)}
{buffer_source(slope, "clk_drive", "gate_dc")}
Vinject clk clk_drive dc 0 ac 1
Egate gate_copy 0 gate 0 1
Ropen gate_copy gate_dc {OPEN_R:g}
Copen gate_dc 0 {OPEN_C:g}
{corrector_lines("clk", running=True)}
{decks.TUNING_SHUNT}.control
op
print {' '.join(LOOP_PRINTED)} > {listing}
ac dec {points} {low:g} {high:g}
let loop = -{slope.mean_per_gate:.6f} * v(gate) / v(clk)
{written(output, ["loop"])}
.endc
.end
"""


def noise_deck(corner, slope, output, sweep=NOISE_SWEEP):
    """.noise of gate with the loop closed through the linear buffer."""
    points, low, high = sweep
    return f"""{header(corner, "Junrail corrector, noise at gate in closed loop")}
Vdd vdd 0 {corner.vdd}
Vph0 ph0 0 dc {corner.vdd / 2:.4f} ac 1
{network_lines(slope.coupling)}
{buffer_source(slope, "clk", "gate")}
{corrector_lines("clk", running=True)}
{decks.TUNING_SHUNT}.control
set filetype=ascii
noise v(gate) Vph0 dec {points} {low:g} {high:g} 1
setplot noise1
write {output}
.endc
.end
"""


def parked_start(vdd):
    """Levels of the parked state: idle and park asserted, dcc at vss and the buffer's stages low from gate."""
    values = {"xcorrector.idle": vdd, "xcorrector.idle_n": 0.0, "xcorrector.park": vdd, "xcorrector.edge": 0.0,
              "dcc": 0.0, "xbuffer.first": vdd, "xbuffer.second": 0.0, "xbuffer.third": vdd}
    values |= {net: 0.0 for net in ("clk", "clk_copy", "clk_dc", "clk_in")}
    return ".nodeset " + " ".join(f"v({name})={value:.4f}" for name, value in values.items())


def stopped_deck(corner, listing, output, sweep=STOPPED_SWEEP):
    """out_buffer from a resting ph0 into the corrector, the loop broken at the corrector's clk.

    The corrector's clk input draws no DC current, so a copy of clk that
    follows it at DC keeps the operating point of the closed loop. At ff
    the operating point is found only from the parked levels. The deck
    takes the loop decks' 1 Gohm shunts: at tt and 0.665 V gmin and source
    stepping failed at 10 Gohm, and at the other corners and crossings the
    parked levels moved by under 20 uV between the two.
    """
    points, low, high = sweep
    return f"""{header(corner, "Junrail corrector, loop gain with the ring stopped")}
Vdd vdd 0 {corner.vdd}
Vph0 ph0 0 0
{blocks.instance("buffer", "out_buffer", {"in": "ph0", "dcc": "dcc", "out": "clk"})}
Cload clk 0 {{20f*cscale}}
Eclk clk_copy 0 clk 0 1
Ropen clk_copy clk_dc {OPEN_R:g}
Copen clk_dc 0 {OPEN_C:g}
Ebreak clk_in inject clk_dc 0 1
Vinject inject 0 dc 0 ac 1
{corrector_lines("clk_in", running=False)}
{parked_start(corner.vdd)}
{decks.LOOP_SHUNT}.control
op
print {' '.join(STOPPED_PRINTED)} > {listing}
ac dec {points} {low:g} {high:g}
let loop = -v(clk) / v(clk_in)
let buffer = v(clk) / v(dcc)
let corrector = v(dcc) / v(clk_in)
{written(output, ["loop", "buffer", "corrector"])}
.endc
.end
"""


# ---------------------------------------------------------------- runs
def gate_line(corner, levels, name="corrector_gate"):
    """Gate's DC level at each dcc level, ph0 at rest, and the CPU seconds."""
    listing = f"{name}.txt"
    (Path(corner.folder) / listing).unlink(missing_ok=True)
    result = spice.run_deck(corner.folder, name, duty.divider_gain_deck(corner, levels, listing), [listing])
    return duty.read_printed(Path(corner.folder) / listing, "v(xbuffer.gate)", len(levels)), result.cpu_seconds


def duty_slope(corner, band, nbias, nfix, pbias, frequency=F_OUT, span=DCC_SPAN, periods=PERIODS,
               step_ps=STEP_PS, name="corrector_slope"):
    """clk duty, clk mean and rising-edge shift against dcc at a lock point.

    Two copies of out_buffer run from the same ph0 with dcc held at
    vdd/2 - span and vdd/2 + span, nbias, nfix and pbias held at the lock
    point. Figures are window means over whole ring periods, read against
    each copy's own gate mean, so that what is left of the coupling
    capacitor's start cancels. frequency only sets the length of the run.
    """
    vdd = corner.vdd
    levels = (vdd / 2 - span, vdd / 2 + span)
    gates, cpu = gate_line(corner, levels, f"{name}_gate")
    gate_ratio = (gates[1] - gates[0]) / (levels[1] - levels[0])

    # gate starts where its mean settles once ph0 swings about vdd/2
    presets = [gate - COUPLING_GUESS * vdd / 2 for gate in gates]
    stop_ns = SETTLE_NS + (periods + 1.5) / frequency * 1e9
    output = f"{name}.txt"
    text = slope_deck(corner, band, (nbias, nfix, pbias), levels, presets, stop_ns, output, step_ps)
    result = spice.run_deck(corner.folder, name, text, [output])
    check_rails(initial_solution(result.log), vdd)
    wave = read_wrdata(Path(corner.folder) / output, t_stop=stop_ns * 1e-9)
    figures, ring = copy_figures(wave, vdd, SETTLE_NS * 1e-9, periods)
    return slope_from_copies(figures, ring, levels, gate_ratio, cpu + result.cpu_seconds)


def loop_gain(corner, slope, name="corrector_loop"):
    """Loop gain of the running corrector, its unity-gain frequency, phase margin, dcc and power."""
    listing, output = f"{name}_op.txt", f"{name}.txt"
    (Path(corner.folder) / listing).unlink(missing_ok=True)
    result = spice.run_deck(corner.folder, name, loop_deck(corner, slope, listing, output), [listing, output])
    point = read_printed(Path(corner.folder) / listing, LOOP_PRINTED)
    current = point["i(vcorrector)"]
    if current <= 0:
        raise MeasureError(f"corrector supply current reads {current:.4g} A, not drawn from vdd")
    frequency, loop = read_complex(Path(corner.folder) / output, "loop")
    ugf, margin = unity_crossing(frequency, loop)
    return LoopGain(frequency=frequency, loop=loop, ugf=ugf, phase_margin=margin,
                    dc_gain=float(abs(loop[0])), dcc=point["v(dcc)"], power=current * corner.vdd,
                    cpu_seconds=result.cpu_seconds)


def stopped_loop(corner, name="corrector_stopped"):
    """DC loop gain through out_buffer and the corrector with no edges at clk, the activity detector free."""
    listing, output = f"{name}_op.txt", f"{name}.txt"
    (Path(corner.folder) / listing).unlink(missing_ok=True)
    result = spice.run_deck(corner.folder, name, stopped_deck(corner, listing, output), [listing, output])
    point = read_printed(Path(corner.folder) / listing, STOPPED_PRINTED)
    folder = Path(corner.folder)
    frequency, loop = read_complex(folder / output, "loop")
    _, buffer = read_complex(folder / output, "buffer")
    _, corrector = read_complex(folder / output, "corrector")
    gains = [dc_value(frequency, values) for values in (loop, buffer, corrector)]
    if any(abs(gain.imag) > FLAT * abs(gain) for gain in gains):
        raise MeasureError(f"the gains at {frequency[0]:.3g} Hz are not real, so they are not DC values")
    loop_dc, buffer_dc, corrector_dc = (float(gain.real) for gain in gains)
    return StoppedLoop(loop_gain=loop_dc, buffer_gain=buffer_dc, corrector_gain=corrector_dc,
                       closes=abs(loop_dc) >= 1, dcc=point["v(dcc)"], clk=point["v(clk)"],
                       clamped=point["v(xcorrector.park)"] > corner.vdd / 2, cpu_seconds=result.cpu_seconds)


def noise(corner, slope, name="corrector_noise"):
    """Rising-edge timing noise of clk from the corrector and the buffer's bias network, loop closed."""
    output = f"{name}.raw"
    result = spice.run_deck(corner.folder, name, noise_deck(corner, slope, output), [output])
    frequency, total, own = read_noise(Path(corner.folder) / output)
    return timing_noise(frequency, total, own, slope.edge_per_gate, result.cpu_seconds)
