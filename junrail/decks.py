# ------------------------------------------------------------------
# decks.py  ngspice decks shared by the command benches
# ------------------------------------------------------------------
from pathlib import Path

from junrail import spice

ROOT = Path(__file__).resolve().parent.parent
LEGS = " ".join(f"en{k}" for k in range(1, 8))
ENABLES = LEGS + " " + " ".join(f"enb{k}" for k in range(1, 8))
# Levels above the leaf cells, which the sign-off netlist does not hold.
PARENTS = ".include {}\n".format(ROOT / "circuits" / "ring_vco.sp")
PLL = ".include {}\n".format(ROOT / "circuits" / "pll.sp")
# The operating point at -40 C does not converge on the band decoder and
# the dynamic nodes of the counter without a path to ground on every node.
# 100 Gohm adds at most 7 pA a node, against nanoamperes of leakage.
SHUNT = ".options rshunt=1e11\n"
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


def pwl_steps(levels, hold_ns):
    points = []
    for index, level in enumerate(levels):
        points.append(f"{index * hold_ns:.3f}n {level:.5f}")
        points.append(f"{(index + 1) * hold_ns - 0.02:.3f}n {level:.5f}")
    return " ".join(points)


# ---------------------------------------------------------------- oscillator
def vco_tuning(corner, band, levels, hold_ns, output, max_step="2p"):
    """ring_vco with its bias, decoder, pbias_gen and output buffer, nbias stepped."""
    vdd = corner.vdd
    stop = len(levels) * hold_ns
    return f"""Junrail oscillator tuning, band {band}
{spice.include_lines(corner)}{PARENTS}
Vdd vdd 0 {vdd}
Vnbias nbias 0 pwl({pwl_steps(levels, hold_ns)})
{static_inputs(vdd, bits('band', band, 3) | bits('icp', 10, 4))}
Xbias icp0 icp1 icp2 icp3 vmid nfix pcp ncp vdd 0 bias
Xdecoder band0 band1 band2 {ENABLES} vdd 0 band_decoder
Xpbias nbias nfix vmid {LEGS} pbias nleg vdd 0 pbias_gen
Xring nleg pbias {LEGS} ph0 ph1 ph2 ph3 ph4 vdd 0 ring_vco
Xbuffer ph0 clk vdd 0 out_buffer
Cload clk 0 {{20f*cscale}}
{wire_loads(["vmid", "nfix", "pcp", "ncp", "pbias", "nleg", "ph0", "ph1", "ph2", "ph3", "ph4", "clk"] + ENABLES.split())}
{decoder_nodeset(vdd, band)}
{SHUNT}.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0
.tran 1p {stop:.3f}n 0 {max_step}
.control
run
{spice.WRDATA}wrdata {output} v(clk) v(nbias)
.endc
.end
"""


# ---------------------------------------------------------------- whole loop
def pll(corner, title, levels, nbias, stop_ns, ref_delay_ns, output, f_ref=250e6, max_step="5p"):
    vdd = corner.vdd
    period_ns = 1e9 / f_ref
    if ref_delay_ns is None:
        reference = "Vref ref_s 0 0"
    else:
        reference = (f"Vref ref_s 0 pulse(0 {vdd} {ref_delay_ns:.5f}n 20p 20p "
                     f"{period_ns / 2 - 0.02:.4f}n {period_ns}n)")
    return f"""{title}
{spice.include_lines(corner)}{PARENTS}{PLL}
Vdd vdd 0 {vdd}
{reference}
Rref ref_s ref_in 200
{static_inputs(vdd, levels)}
Xpll {PLL_PORTS} pll
Cload clk_out 0 {{20f*cscale}}
{SHUNT}.ic v(xpll.nbias)={nbias:.5f} v(xpll.xfilter.zero)={nbias:.5f}
+ v(xpll.ph0)=0 v(xpll.ph1)={vdd} v(xpll.ph2)=0 v(xpll.ph3)={vdd} v(xpll.ph4)=0
.tran 1p {stop_ns}n 0 {max_step}
.control
run
{spice.WRDATA}wrdata {output} v(xpll.ref) v(xpll.fb) v(xpll.vco_clk) v(xpll.nbias) i(vdd)
.endc
.end
"""
