# ------------------------------------------------------------------
# decks.py  ngspice decks shared by the command benches
# ------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from junrail import mismatch, spice

ROOT = Path(__file__).resolve().parent.parent
LEGS = " ".join(f"en{k}" for k in range(1, 8))
ENABLES = LEGS + " " + " ".join(f"enb{k}" for k in range(1, 8))
# Levels above the leaf cells, which the sign-off netlist does not hold.
PARENTS = ".include {}\n".format(ROOT / "circuits" / "ring_vco.sp")
PLL = ".include {}\n".format(ROOT / "circuits" / "pll.sp")
# The operating point at -40 C does not converge on the band decoder and
# the dynamic nodes of the counter without a path to ground on every node.
# 100 Gohm was not enough for the whole loop at ff, so 10 Gohm is used as
# in the tuning decks. It adds at most 74 pA a node, against nanoamperes
# of leakage, and about 0.01 ps of phase error through the 27 uA pump.
SHUNT = ".options rshunt=1e10\n"
# The whole loop uses 1 Gohm at every corner. With the duty corrector in
# the netlist the operating point at ff was found with none of the
# starting-value sets at 10 Gohm, and with the pump's units split every
# pre-run at tt stopped with "timestep too small" at 0.16 ns, and both run
# at 1 Gohm. That adds 0.4 nA into nbias, about 0.06 ps of phase error.
LOOP_SHUNT = ".options rshunt=1e9\n"
PLL_PORTS = ("ref_in clk_out band0 band1 band2 icp0 icp1 icp2 icp3 div_sel0 div_sel1 "
             "force park sel rst_n vdd 0")


def static_inputs(vdd, levels):
    """Logic levels through a 1 kohm source impedance."""
    return "\n".join(f"V{name} {name}_s 0 {vdd * level:.4f}\nR{name} {name}_s {name} 1k"
                     for name, level in levels.items())


def wire_loads(nets):
    """The wire load that the top netlist puts on every net between blocks."""
    return "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in nets)


def bits(prefix, value, count):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(count)}


def decoder_nodeset(vdd, band, prefix=""):
    """Thermometer levels of the band decoder, which help its operating point at -40 C."""
    levels = []
    for leg in range(1, 8):
        high = vdd if band >= leg else 0.0
        levels.append(f"v({prefix}en{leg})={high:.4f} v({prefix}enb{leg})={vdd - high:.4f}")
    return ".nodeset " + " ".join(levels)


# Starting values near the settled slow mode of pbias_gen. At ff and
# -40 C its slow-mode operating point is not found from the default start,
# and with the 320-fin start stacks band 7 needs their inner nodes at 0 V,
# where they rest while force is low.
REPLICA_START = {"pbias": 0.43, "xpbias.da": 0.43, "xpbias.tail": 0.28, "xpbias.tb": 0.10,
                 "xpbias.sf0": 0.0, "xpbias.sf1": 0.0}


def replica_nodeset(prefix=""):
    """Starting values of pbias_gen's amplifier, which help its operating point at -40 C."""
    return ".nodeset " + " ".join(f"v({prefix}{net})={value:.2f}" for net, value in REPLICA_START.items())


def pwl_steps(levels, hold_ns):
    points = []
    for index, level in enumerate(levels):
        points.append(f"{index * hold_ns:.3f}n {level:.5f}")
        points.append(f"{(index + 1) * hold_ns - 0.02:.3f}n {level:.5f}")
    return " ".join(points)


# ---------------------------------------------------------------- oscillator
# Decks that read the oscillator's frequency, gain or noise hold dcc at
# the level where the corrector parks it with no edges at clk, the state
# of every operating point with the ring held. The corrector itself would
# double the device count of these decks and changes only the clk duty,
# which the duty bench and the loop bench judge with it in place.
PARKED_DCC = 0.0

PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4"]
# At ff some tuning points find no operating point with 100 Gohm shunts,
# with the trouble reported at the band decoder inputs, while 10 Gohm
# converges every one. It adds at most 0.1 mV across the nfix filter.
TUNING_SHUNT = ".options rshunt=1e10\n"
TUNING_NETS = ["vmid", "nfix", "pcp", "ncp", "pbias", "clk"] + PHASES + ENABLES.split()


def vco_tuning(corner, band, levels, hold_ns, output, max_step="2p"):
    """ring_vco with its bias, decoder, pbias_gen and output buffer, force low.

    Every nbias level starts from its own operating point and runs hold_ns.
    Each is written to output with {level} replaced by its index. The ring
    has its own supply, vring, so its current can be read alone.
    """
    vdd = corner.vdd
    values = " ".join(f"{level:.5f}" for level in levels)
    probes = " ".join(f"v({net})" for net in ["clk"] + PHASES)
    name = output.replace("{level}", "{$&level}")
    return f"""Junrail oscillator tuning, band {band}
{spice.include_lines(corner)}{PARENTS}
Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vnbias nbias 0 {levels[0]:.5f}
{static_inputs(vdd, bits('band', band, 3) | bits('icp', 10, 4) | {'force': 0})}
Xbias icp0 icp1 icp2 icp3 force vmid nfix pcp ncp vdd 0 bias
Xdecoder band0 band1 band2 {ENABLES} vdd 0 band_decoder
Xpbias nbias nfix vmid {LEGS} force pbias vdd 0 pbias_gen
Xring nbias nfix pbias {LEGS} ph0 ph1 ph2 ph3 ph4 vdd_ring 0 ring_vco
Xbuffer ph0 dcc clk vdd 0 out_buffer
Vdcc dcc 0 {PARKED_DCC:.4f}
Cload clk 0 {{20f*cscale}}
{wire_loads(TUNING_NETS)}
{decoder_nodeset(vdd, band)}
{replica_nodeset()}
{TUNING_SHUNT}.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0
.control
{spice.WRDATA}let level = 0
foreach value {values}
alter vnbias $value
tran 1p {hold_ns:.3f}n 0 {max_step}
wrdata {name} {probes} i(vring)
let level = level + 1
end
.endc
.end
"""


# ---------------------------------------------------------------- whole loop
# The divide-by-2 starts in its precharge state with vco_clk low. From
# the operating point alone its floating nodes come out part-way, and with
# the ring held at a snapshot the operating point is then not found at ss.
DIVIDER_START = {"x1": 1, "a": 1, "b": 1, "q": 0, "y1": 0, "y2": 0}
# The detector starts with neither half fired. Its operating point can
# settle with both halves part-way fired, and the first edges then leave
# one pump current on for a whole reference cycle. The armed nodes are
# left to the operating point, because fb can start high, and a half
# held armed with its clock high fires at once.
DETECTOR_START = {"fired_up": 1, "fired_dn": 1}


# Starting-value sets for the loop decks, tried in turn. The operating
# point of the whole netlist is fragile: at ss with the ring held at a
# snapshot it is found only with the divider's starting values, and at tt
# with the ring's static pattern only without them.
START_SETS = (("divider", "detector"), ("detector",), ("divider",), ())


def divider_start(vdd):
    return " ".join(f"v(xpll.xdiv2.{net})={vdd * level:.4f}" for net, level in DIVIDER_START.items())


def detector_start(vdd):
    return " ".join(f"v(xpll.xpfd.{net})={vdd * level:.4f}" for net, level in DETECTOR_START.items())


def band_of(levels):
    return sum(int(levels.get(f"band{k}", 0)) << k for k in range(3))


def clearing_source(vdd, clears, edge_ps=20):
    """PWL of the clearing pulses, each (start_ns, width_ns), or a 0 V source when there are none."""
    if not clears:
        return "Vclear ref_k 0 0"
    points = ["0 0"]
    for start, width in clears:
        rise = start + edge_ps * 1e-3
        points += [f"{start:.5f}n 0", f"{rise:.5f}n {vdd}", f"{rise + width:.5f}n {vdd}",
                   f"{rise + width + edge_ps * 1e-3:.5f}n 0"]
    return "Vclear ref_k 0 pwl(" + " ".join(points) + ")"


# ---------------------------------------------------------------- supply by block
def statements(lines):
    """Physical line numbers of each statement, continuations joined to the line they continue."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+"):
            if not groups:
                raise spice.SpiceError(f"line {index + 1} continues nothing")
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def split_supply(text):
    """pll.sp with every instance on its own vdd node, fed from vdd by a 0 V source.

    Returns the text and the block names, each an instance name less its X.
    A line that is no instance, capacitor, resistor or comment fails, and
    so does a passive part on vdd, because either would draw a share that
    no block source reads.
    """
    lines = text.splitlines()
    blocks, state = [], "before"
    for group in statements(lines):
        words = " ".join(lines[index].lstrip("+ ") for index in group).split()
        first = words[0].lower() if words else ""
        where = f"pll.sp line {group[0] + 1}"
        if not first or first.startswith("*"):
            continue
        if state == "before" and first == ".subckt" and [word.lower() for word in words[1:2]] == ["pll"]:
            state = "inside"
        elif state == "inside" and first == ".ends":
            state = "after"
            ends = group[0]
        elif state == "inside" and first[0] in "cr":
            if "vdd" in (word.lower() for word in words[1:3]):
                raise spice.SpiceError(f"{where}: {words[0]} sits on vdd outside every block")
        elif state == "inside" and first[0] == "x":
            terminals = [word.lower() for word in words[1:-1]]
            if terminals.count("vdd") != 1 or terminals[-2:-1] != ["vdd"]:
                raise spice.SpiceError(f"{where}: {words[0]} has no vdd terminal of its own ahead of vss")
            block = first[1:]
            last = group[-1]
            replaced = re.subn(r"(?<!\S)vdd(?=\s+\S+\s+\S+\s*$)", f"vdd_{block}", lines[last], flags=re.IGNORECASE)
            if replaced[1] != 1:
                raise spice.SpiceError(f"{where}: {words[0]} has its vdd terminal apart from vss and its cell")
            lines[last] = replaced[0]
            blocks.append(block)
        else:
            raise spice.SpiceError(f"{where}: '{words[0]}' is not a line the supply split knows")
    if state != "after":
        raise spice.SpiceError("pll.sp has no .subckt pll ... .ends")
    if len(set(blocks)) != len(blocks):
        raise spice.SpiceError("pll.sp repeats an instance name")

    # The sources read the supplying current negative, as i(vdd) does.
    width = max(len(block) for block in blocks)
    sources = ["", f"* {'-' * 64} supply by block"]
    sources += [f"{'Vsup_' + block:<{width + 5}} {'vdd_' + block:<{width + 4}} vdd 0" for block in blocks]
    lines[ends:ends] = sources
    return "\n".join(lines) + "\n", blocks


def supply_blocks():
    """The block names of pll.sp, in netlist order."""
    return split_supply((ROOT / "circuits" / "pll.sp").read_text())[1]


def supply_column(block):
    return f"i(v.xpll.vsup_{block})"


# ---------------------------------------------------------------- whole loop deck
def pll(corner, title, levels, nbias, stop_ns, ref_delay_ns, output, f_ref=250e6, max_step="5p", phases=None,
        columns=(), clears=(), start_set=0, start_values=None, merge=True, keep=(), split=False):
    """The whole PLL from its operating point, with the ring's phases held there at phases.

    clears adds reference pulses, each (start_ns, width_ns), before the
    periodic ones. Each clears the detector after a feedback edge that the
    divider's starting state gives before the edge the step is set against.
    start_values holds further node voltages for the .ic line. merge
    joins parallel units except in the subcircuits named in keep, which
    are the ones a deck that gets offsets later must have whole. split
    holds pll.sp in the deck with a supply source for every block
    (split_supply) and saves their currents.
    """
    vdd = corner.vdd
    if phases is None:
        phases = [0.0, vdd, 0.0, vdd, 0.0]
    start = " ".join(f"v(xpll.{net})={value:.4f}" for net, value in zip(PHASES, phases))
    parts = {"divider": divider_start(vdd), "detector": detector_start(vdd)}
    extra_start = "".join(f"\n+ {parts[name]}" for name in START_SETS[start_set])
    if start_values:
        extra_start += "\n+ " + " ".join(f"v({net})={value:.5f}" for net, value in start_values.items())
    netlist = PLL
    if split:
        netlist, blocks = split_supply((ROOT / "circuits" / "pll.sp").read_text())
        columns = tuple(columns) + tuple(supply_column(block) for block in blocks)
    extra = "".join(f" {column}" for column in columns)
    period_ns = 1e9 / f_ref
    if ref_delay_ns is None:
        reference = "Vref ref_s 0 0"
    else:
        reference = (f"Vref ref_s ref_k pulse(0 {vdd} {ref_delay_ns:.5f}n 20p 20p "
                     f"{period_ns / 2 - 0.02:.4f}n {period_ns}n)\n")
        reference += clearing_source(vdd, clears)
    text = f"""{title}
{spice.include_lines(corner)}{PARENTS}{netlist}
Vdd vdd 0 {vdd}
{reference}
Rref ref_s ref_in 200
{static_inputs(vdd, levels)}
Xpll {PLL_PORTS} pll
Cload clk_out 0 {{20f*cscale}}
{decoder_nodeset(vdd, band_of(levels), prefix="xpll.")}
{replica_nodeset(prefix="xpll.")}
{LOOP_SHUNT}.ic v(xpll.nbias)={nbias:.5f} v(xpll.xfilter.zero)={nbias:.5f}
+ {start}{extra_start}
.tran 1p {stop_ns}n 0 {max_step}
.control
run
print v(xpll.vco_clk)[0]
{spice.WRDATA}wrdata {output} v(xpll.ref) v(xpll.fb) v(xpll.vco_clk) v(xpll.nbias) i(vdd){extra}
.endc
.end
"""
    # Without offsets the corrector's and buffer's units are joined, and
    # the deck evaluates about half the devices.
    if merge:
        text, _ = mismatch.merged_units(text, keep=keep)
    return text


# ---------------------------------------------------------------- corrector balance
# From its parked state the duty corrector needs about 150 ns to settle,
# and it moves the feedback edge while it does, so the loop decks start it
# at its balance. The balance is solved with ph0 at rest and clk standing
# for the running buffer as a linear function of the gate's level at the
# nominal duty slope. It lacks only the buffer's own skew at the corner, a
# few tens of millivolts on dcc, which the corrector removes in the first
# tens of nanoseconds of a run.
GATE_DUTY_SLOPE = 0.72           # of duty a volt of the gate's level, 4 GHz
COUPLING = 0.92                  # ph0's share on gate, Ccouple over the gate's whole load
BALANCE_NODES = ("dcc", "xcorrector.avg", "xcorrector.ref", "xcorrector.integ", "xcorrector.zero",
                 "xbuffer.gate")


def corrector_balance(corner, title):
    """The corrector and out_buffer at their balance, with every node of BALANCE_NODES printed.

    A plain operating point ignores .ic, so a source holds the activity
    node low, as running edges would.
    """
    vdd = corner.vdd
    printed = " ".join(f"v({node})" for node in BALANCE_NODES)
    text = f"""{title}
{spice.include_lines(corner)}Vdd vdd 0 {vdd}
Vin ph0 0 {vdd / 2:.4f}
Xbuffer ph0 dcc buffered vdd 0 out_buffer
Eclk clk 0 value={{{vdd:.4f}*(0.5+{GATE_DUTY_SLOPE}*(v(xbuffer.gate)-{vdd / 2:.4f}))}}
Xcorrector clk dcc vdd 0 duty_corrector
Cload buffered 0 {{20f*cscale}}
Vidle xcorrector.idle 0 0
.control
op
print {printed}
.endc
.end
"""
    text, _ = mismatch.merged_units(text)
    return text


def corrector_start(balance, ph0, vdd):
    """.ic values that start the corrector at its balance, with gate following ph0's starting level."""
    values = {f"xpll.{node}": balance[node] for node in BALANCE_NODES}
    values["xpll.xbuffer.gate"] += COUPLING * (ph0 - vdd / 2)
    values["xpll.xcorrector.idle"] = 0.0
    return values


# ---------------------------------------------------------------- settling run of the two-run form
# Blocks of pll.sp that the settling run replaces by a behavioural
# oscillator and divider. Reference path, detector, pump, bias and filter
# stay transistors, with pll.sp's own connections and wire loads.
BEHAVIOURAL = ("xdecoder", "xpbias", "xring", "xbuffer", "xcorrector", "cload", "xdiv2", "xcounter", "xswitch")
EDGE_GAIN = 70                   # tanh gain on the divided phase, 20 ps 10-90 % edges at 250 MHz
SCALE = 1e-9                     # F, the equations' capacitors, so their currents stay small


@dataclass
class Oscillator:
    """Settled tuning about the lock point and the replica pole, at one corner."""
    nbias: float                 # V, lock point
    frequency: float             # Hz, at the lock point
    kv: float                    # Hz/V, settled
    kv_fast: float               # Hz/V, the part that does not wait for pbias
    tau: float                   # s, replica pole
    n: int


def settling_subcircuit(oscillator):
    """pll.sp with its oscillator, divider and switch replaced by equations."""
    text = (ROOT / "circuits" / "pll.sp").read_text()
    lines, dropping = [], False
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == "+" or line.startswith("+"):
            if not dropping:
                lines.append(line)
            continue
        dropping = first in BEHAVIOURAL
        if not dropping:
            lines.append(line)
    body = "\n".join(lines)
    if ".subckt pll " not in body or ".ends pll" not in body:
        raise spice.SpiceError("circuits/pll.sp has no .subckt pll ... .ends pll")
    body = body.replace(".subckt pll ", ".subckt pll_settling ").replace(".ends pll", ".ends pll_settling")

    # Frequency follows nbias at once by kv_fast and through the replica
    # pole by the rest. The divided phase is integrated in reference
    # cycles, so the node stays within a few hundred volts.
    fast, slow = oscillator.kv_fast, oscillator.kv - oscillator.kv_fast
    equations = f"""
* ---------------------------------------------------------------- behavioural oscillator and divider
Efollow   nbias_copy vss  nbias vss 1
Rreplica  nbias_copy slow {oscillator.tau / SCALE:.6e}
Creplica  slow       vss  {SCALE:g}
Gcycles   vss cycles value={{({oscillator.frequency:.6e} + {fast:.6e}*(v(nbias)-{oscillator.nbias:.6f})
+ + {slow:.6e}*(v(slow)-{oscillator.nbias:.6f})) * {SCALE / oscillator.n:.6e}}}
Ccycles   cycles     vss  {SCALE:g}
Bfb       fb         vss  V={{v(vdd,vss)/2*(1+tanh({EDGE_GAIN}*sin(2*pi*v(cycles))))}}
"""
    return body.replace(".ends pll_settling", equations + ".ends pll_settling")


def pll_settling(corner, title, levels, oscillator, stop_ns, ref_delay_ns, output, max_step="5p", cycles=0.75):
    """The settling run: transistor reference path, detector, pump, bias and filter around the equations."""
    vdd = corner.vdd
    period_ns = 1e9 * oscillator.n / oscillator.frequency
    return f"""{title}
{spice.include_lines(corner)}
{settling_subcircuit(oscillator)}
Vdd vdd 0 {vdd}
Vref ref_s 0 pulse(0 {vdd} {ref_delay_ns:.5f}n 20p 20p {period_ns / 2 - 0.02:.4f}n {period_ns:.6f}n)
Rref ref_s ref_in 200
{static_inputs(vdd, levels)}
Xpll {PLL_PORTS} pll_settling
Cload clk_out 0 {{20f*cscale}}
{SHUNT}.ic v(xpll.nbias)={oscillator.nbias:.5f} v(xpll.xfilter.zero)={oscillator.nbias:.5f}
+ v(xpll.slow)={oscillator.nbias:.5f} v(xpll.cycles)={cycles:.4f}
+ {detector_start(vdd)}
.tran 1p {stop_ns}n 0 {max_step}
.control
run
{spice.WRDATA}wrdata {output} v(xpll.ref) v(xpll.fb) v(xpll.nbias) v(xpll.cycles)
.endc
.end
"""
