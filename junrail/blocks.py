# ------------------------------------------------------------------
# blocks.py  block decks of the model bench
# ------------------------------------------------------------------
import re
from pathlib import Path

from junrail import decks, spice
from junrail.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LEGS = [f"en{k}" for k in range(1, 8)]
ENABLES = LEGS + [f"enb{k}" for k in range(1, 8)]
PHASES = [f"ph{k}" for k in range(5)]
# the ring stage that drives ph0, whose devices inject its noise
DRIVER_PREFIX = "n.xring.x0."
SHUNT = ".options rshunt=1e11\n"


# ---------------------------------------------------------------- instances
def ports(block):
    """Port names of a subcircuit, read from its file."""
    path = CIRCUITS / f"{block}.sp"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{block}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{path} has no .subckt {block} line")
    return match.group(1).split()


def instance(name, block, nets=None, **named):
    """An X line that connects a block's ports by name; every port must be given."""
    nets = dict(nets or {}) | named
    names = ports(block)
    missing = [port for port in names if port not in nets and port not in ("vdd", "vss")]
    unknown = [port for port in nets if port not in names]
    if missing or unknown:
        raise MeasureError(f"{block}: ports {missing} not connected, {unknown} not ports")
    wires = [nets.get(port, "vdd" if port == "vdd" else "0") for port in names]
    return f"X{name} {' '.join(wires)} {block}"


def has_port(block, port):
    return port in ports(block)


def levels(vdd, values):
    """Logic levels through a 1 kohm source impedance."""
    return "\n".join(f"V{name} {name}_s 0 {vdd * level:.4f}\nR{name} {name}_s {name} 1k"
                     for name, level in values.items())


def bits(prefix, value, count):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(count)}


def wires(nets):
    return "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in nets)


def header(corner, title, parents=()):
    text = f"{title}\n{spice.include_lines(corner)}"
    for parent in parents:
        text += f".include {CIRCUITS / parent}.sp\n"
    return text


def bias_line(force="force"):
    nets = {"vmid": "vmid", "nfix": "nfix", "pcp": "pcp", "ncp": "ncp"} | {f"icp{k}": f"icp{k}" for k in range(4)}
    if has_port("bias", "force"):
        nets["force"] = force
    return instance("bias", "bias", nets)


def decoder_line():
    return instance("decoder", "band_decoder", {f"band{k}": f"band{k}" for k in range(3)} | {net: net for net in ENABLES})


def decoder_nodeset(vdd, band):
    values = []
    for leg in range(1, 8):
        high = vdd if band >= leg else 0.0
        values.append(f"v(en{leg})={high:.4f} v(enb{leg})={vdd - high:.4f}")
    return ".nodeset " + " ".join(values)


# ---------------------------------------------------------------- oscillator
def oscillator_nets():
    return {"nbias": "nbias", "nfix": "nfix", "pbias": "pbias"} | {net: net for net in LEGS} | {net: net for net in PHASES}


def ring_line():
    return instance("ring", "ring_vco", oscillator_nets(), vdd="vring")


def buffer_lines(clk="clk", vdd="vdd"):
    """out_buffer from ph0, with dcc held at its parked level."""
    return "\n".join([instance("buffer", "out_buffer", {"in": "ph0", "dcc": "dcc", "out": clk}, vdd=vdd),
                      f"Vdcc dcc 0 {decks.PARKED_DCC:.4f}"])


def pbias_line():
    nets = {"nbias": "nbias", "nfix": "nfix", "vmid": "vmid", "pbias": "pbias"} | {net: net for net in LEGS}
    if has_port("pbias_gen", "force"):
        nets["force"] = "force"
    return instance("pbias", "pbias_gen", nets)


def ring_start(vdd):
    return f".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0"


def settled_tuning(corner, band, nbias_levels, run_ns, step_ps, prefix, code=10):
    """The oscillator with its own bias, from its operating point at each nbias level."""
    vdd = corner.vdd
    runs = []
    for index, level in enumerate(nbias_levels):
        runs.append(f"alter Vnbias dc = {level:.5f}\ntran {step_ps}p {run_ns}n 0 {step_ps}p\n"
                    f"wrdata {prefix}_{index}.txt v(clk) v(pbias) v(nfix) i(vring)\n")
    return f"""{header(corner, f"Junrail oscillator, band {band}, settled points", ["ring_vco"])}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {nbias_levels[0]:.5f}
{levels(vdd, bits('band', band, 3) | bits('icp', code, 4) | {'force': 0})}
{bias_line()}
{decoder_line()}
{pbias_line()}
{ring_line()}
{buffer_lines()}
Cload clk 0 {{20f*cscale}}
{wires(["vmid", "nfix", "pcp", "ncp", "pbias", "clk"] + PHASES + ENABLES)}
{decoder_nodeset(vdd, band)}
{decks.replica_nodeset()}
{SHUNT}{ring_start(vdd)}
.control
{spice.WRDATA}{''.join(runs)}.endc
.end
"""



def run_settled(corner, band, levels, run_ns, step_ps, name, nudge, tries):
    """settled_tuning at the levels, moved by nudge after each failed run, tries times at most.

    The operating point of the running ring now and then fails at one level
    (band 7 at ff, 10 mV below vmid), while a level half a millivolt away
    converges. Returns the levels that ran and the CPU seconds.
    """
    outputs = [f"{name}_{index}.txt" for index in range(len(levels))]
    for attempt in range(tries + 1):
        text = settled_tuning(corner, band, levels, run_ns, step_ps, name)
        try:
            return levels, spice.run_deck(corner.folder, name, text, outputs, merge=True).cpu_seconds
        except spice.SpiceError:
            if attempt == tries:
                raise
            print(f"# band {band}, {name}: operating point failed, levels moved by {nudge * 1e3:.1f} mV")
            levels = [level + nudge for level in levels]

def held_ring(corner, band, runs, run_ns, step_ps, prefix, kicks=None, columns=None):
    """The ring alone with nbias, nfix and pbias held by sources.

    runs is a list of (nbias, nfix, pbias) levels, each from its own
    operating point. kicks is an optional PWL current into ph0.
    """
    vdd = corner.vdd
    enables = {f"en{leg}": vdd if band >= leg else 0.0 for leg in range(1, 8)}
    base = ["v(clk)", "i(vring)", "i(vnbias)", "i(vnfix)", "i(vpbias)"]
    saved = base + [column for column in (columns or ["v(ph0)"]) if column not in base]
    control = []
    for index, (nbias, nfix, pbias) in enumerate(runs):
        control.append(f"alter Vnbias dc = {nbias:.6f}\nalter Vnfix dc = {nfix:.6f}\nalter Vpbias dc = {pbias:.6f}\n"
                       f"tran {step_ps}p {run_ns}n 0 {step_ps}p\n"
                       f"wrdata {prefix}_{index}.txt {' '.join(saved)}\n")
    kick = f"Ikick 0 ph0 pwl({kicks})" if kicks else ""
    first = runs[0]
    return f"""{header(corner, f"Junrail ring, band {band}, bias held", ["ring_vco"])}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {first[0]:.6f}
Vnfix nfix 0 {first[1]:.6f}
Vpbias pbias 0 {first[2]:.6f}
{chr(10).join(f"V{net} {net} 0 {level:.4f}" for net, level in enables.items())}
{ring_line()}
{buffer_lines()}
Cload clk 0 {{20f*cscale}}
{kick}
{wires(["clk"] + PHASES)}
{SHUNT}{ring_start(vdd)}
.control
{spice.WRDATA}{''.join(control)}.endc
.end
"""


def ring_noise_snapshots(corner, band, bias, snapshots, prefix):
    """.noise of the current into ph0 with every ring node held at each snapshot."""
    vdd = corner.vdd
    nbias, nfix, pbias = bias
    enables = {f"en{leg}": vdd if band >= leg else 0.0 for leg in range(1, 8)}
    control = []
    for index, snapshot in enumerate(snapshots):
        alters = "\n".join(f"alter Vh{net} dc = {value:.6f}" for net, value in zip(PHASES, snapshot))
        control.append(f"{alters}\nnoise v(sense) Vdummy dec 5 1k 20g 1\n"
                       f"setplot noise{2 * index + 1}\nwrite {prefix}_{index}.raw\nsetplot const\n")
    return f"""{header(corner, f"Junrail ring device noise, band {band}", ["ring_vco"])}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 {nbias:.6f}
Vnfix nfix 0 {nfix:.6f}
Vpbias pbias 0 {pbias:.6f}
{chr(10).join(f"V{net} {net} 0 {level:.4f}" for net, level in enables.items())}
{ring_line()}
{chr(10).join(f"Vh{net} {net} 0 0" for net in PHASES)}
Hsense sense 0 Vhph0 1
Rsense sense 0 1meg
Vdummy dummy 0 dc 0 ac 1
Rdummy dummy 0 1k
{SHUNT}.control
set filetype=ascii
{''.join(control)}.endc
.end
"""


def bias_response(corner, band, nbias, snapshot, k_nfix, k_pbias, prefix):
    """Replica loop response from nbias to pbias, and the bias noise referred to frequency.

    The ring is held at one snapshot so that it loads pbias and nfix
    without oscillating. fnoise is the frequency deviation (Hz) that
    nfix and pbias give through the measured sensitivities.
    """
    vdd = corner.vdd
    return f"""{header(corner, f"Junrail bias and replica loop, band {band}", ["ring_vco"])}
Vdd vdd 0 {vdd}
Vring vdd vring 0
Vnbias nbias 0 dc {nbias:.6f} ac 1
{levels(vdd, bits('band', band, 3) | bits('icp', 10, 4) | {'force': 0})}
{bias_line()}
{decoder_line()}
{pbias_line()}
{ring_line()}
{chr(10).join(f"Vh{net} {net} 0 {value:.6f}" for net, value in zip(PHASES, snapshot))}
Bfreq fnoise 0 v = {k_nfix:.6e} * v(nfix) + {k_pbias:.6e} * v(pbias)
{wires(["vmid", "nfix", "pcp", "ncp", "pbias"] + ENABLES)}
{decoder_nodeset(vdd, band)}
{decks.replica_nodeset()}
{SHUNT}.control
set filetype=ascii
op
print v(pbias) v(nfix) v(vmid)
ac dec 20 1k 1g
let pbias_re = real(v(pbias))
let pbias_im = imag(v(pbias))
{spice.WRDATA}wrdata {prefix}_ac.txt pbias_re pbias_im
noise v(fnoise) Vnbias dec 5 1k 1g 1
setplot noise1
write {prefix}_noise.raw
.endc
.end
"""


# ---------------------------------------------------------------- pump
def pump_nets(up, upb, dn, dnb):
    return {"up": up, "upb": upb, "dn": dn, "dnb": dnb, "park": "park", "force": "force", "vmid": "vmid",
            "out": "out", "pcp": "pcp", "ncp": "ncp"}


PUMP_STATES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}


def pump_currents(corner, codes, outputs, prefix):
    """Output current of the pump for each code, UP or DN alone, out held by a source."""
    vdd = corner.vdd
    control = []
    for code in codes:
        for state, logic in PUMP_STATES.items():
            for output in outputs:
                alters = [f"alter Vicp{k} dc = {vdd * ((code >> k) & 1):.4f}" for k in range(4)]
                alters += [f"alter V{pin} dc = {vdd * level:.4f}" for pin, level in zip(("up", "upb", "dn", "dnb"), logic)]
                alters.append(f"alter Vout dc = {output:.5f}")
                control.append("\n".join(alters) + f"\nop\necho \"{prefix} {code} {state} {output:.5f} $&i(Vout)\" >> {prefix}.txt\n")
    sources = "\n".join(f"V{pin} {pin} 0 0" for pin in ("up", "upb", "dn", "dnb"))
    return f"""{header(corner, "Junrail pump current per code")}
Vdd vdd 0 {vdd}
{chr(10).join(f"Vicp{k} icp{k} 0 0" for k in range(4))}
Vpark park 0 0
Vforce force 0 0
Vout out 0 {vdd / 2:.4f}
{sources}
{bias_line()}
{instance("pump", "charge_pump", pump_nets("up", "upb", "dn", "dnb"))}
{wires(["vmid", "nfix", "pcp", "ncp"])}
{SHUNT}.control
{''.join(control)}.endc
.end
"""


def pump_noise(corner, code, output, prefix):
    """.noise of the pump output current with UP and DN both on, as in the reset pulse."""
    vdd = corner.vdd
    return f"""{header(corner, "Junrail pump noise, both currents on")}
Vdd vdd 0 {vdd}
{chr(10).join(f"Vicp{k} icp{k} 0 {vdd * ((code >> k) & 1):.4f}" for k in range(4))}
Vpark park 0 0
Vforce force 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vout out 0 {output:.5f}
Hsense sense 0 Vout 1
Rsense sense 0 1meg
Vdummy dummy 0 dc 0 ac 1
Rdummy dummy 0 1k
{bias_line()}
{instance("pump", "charge_pump", pump_nets("up", "upb", "dn", "dnb"))}
{wires(["vmid", "nfix", "pcp", "ncp"])}
{SHUNT}.control
set filetype=ascii
noise v(sense) Vdummy dec 5 1k 1g 1
setplot noise1
write {prefix}.raw
.endc
.end
"""


def pfd_on_time(corner, period_ns, cycles, prefix):
    """Both PFD inputs from reference buffers fed by one source, pump as load."""
    vdd = corner.vdd
    stop = period_ns * cycles
    return f"""{header(corner, "Junrail PFD reset on-time")}
Vdd vdd 0 {vdd}
Vclk clk_s 0 pulse(0 {vdd} 1n 20p 20p {period_ns / 2 - 0.02:.4f}n {period_ns}n)
Rclk clk_s clk 200
{instance("refbuf", "ref_buffer", {"in": "clk", "out": "ref"})}
{instance("fbbuf", "ref_buffer", {"in": "clk", "out": "fb"})}
{instance("pfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"})}
{chr(10).join(f"Vicp{k} icp{k} 0 {vdd * ((10 >> k) & 1):.4f}" for k in range(4))}
Vpark park 0 0
Vforce force 0 0
Vout out 0 {vdd / 2:.4f}
{bias_line()}
{instance("pump", "charge_pump", pump_nets("up", "upb", "dn", "dnb"))}
{wires(["ref", "fb", "up", "upb", "dn", "dnb", "vmid", "nfix", "pcp", "ncp"])}
{SHUNT}.tran 1p {stop}n 0 1p uic
.control
run
{spice.WRDATA}wrdata {prefix}.txt v(up) v(dn)
.endc
.end
"""


def pump_charge(corner, code, output, period_ns, cycles, prefix):
    """The detector and pump with their inputs aligned, out held at output.

    The net charge into out per reference cycle is then what the pump
    leaves at zero phase error: its DC mismatch over the on-time, and the
    charge that its switch edges inject and its switch nodes share, which
    no DC deck sees. The path sits in a subcircuit instanced as xpll with
    the PLL's own instance names, so that a seeded study run draws the
    same offsets as the loop deck, and the detector starts as in the loop
    decks. The run starts from the operating point, with bias settled.
    """
    vdd = corner.vdd
    stop = period_ns * cycles
    path = [
        instance("refbuf", "ref_buffer", {"in": "clk", "out": "ref"}),
        instance("fbbuf", "ref_buffer", {"in": "clk", "out": "fb"}),
        instance("pfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}),
        bias_line(),
        instance("pump", "charge_pump", pump_nets("up", "upb", "dn", "dnb")),
        wires(["ref", "fb", "up", "upb", "dn", "dnb", "vmid", "nfix", "pcp", "ncp"]),
    ]
    return f"""{header(corner, "Junrail pump charge at zero phase error")}
.subckt charge_path clk out icp0 icp1 icp2 icp3 park force vdd
{chr(10).join(path)}
.ends charge_path
Vdd vdd 0 {vdd}
Vclk clk_s 0 pulse(0 {vdd} 1n 20p 20p {period_ns / 2 - 0.02:.4f}n {period_ns}n)
Rclk clk_s clk 200
{chr(10).join(f"Vicp{k} icp{k} 0 {vdd * ((code >> k) & 1):.4f}" for k in range(4))}
Vpark park 0 0
Vforce force 0 0
Vout out 0 {output:.5f}
Xpll clk out icp0 icp1 icp2 icp3 park force vdd charge_path
.ic {decks.detector_start(vdd)}
{SHUNT}.tran 1p {stop}n 0 1p
.control
run
{spice.WRDATA}wrdata {prefix}.txt i(Vout)
.endc
.end
"""


# ---------------------------------------------------------------- filter
def filter_impedance(corner, prefix):
    """Impedance of the loop filter seen from nbias, 1 A of AC current in."""
    return f"""{header(corner, "Junrail loop filter impedance")}
Vdd vdd 0 {corner.vdd}
Iin 0 nbias dc 0 ac 1
{instance("filter", "loop_filter", {"nbias": "nbias", "force": "0"})}
Rdc nbias 0 1e15
.control
ac dec 10 1k 10g
let z_re = real(v(nbias))
let z_im = imag(v(nbias))
{spice.WRDATA}wrdata {prefix}.txt z_re z_im
.endc
.end
"""
